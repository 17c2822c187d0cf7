# Amplitude sweep record

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sweep"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "model"))
import sweep  # noqa: E402


def make_runs(base, names):
    runs = []
    for name in names:
        (base / name).mkdir(parents=True)
        runs.append(base / name)
    return runs


@pytest.mark.parametrize("order", [1, -1])
def test_run_folder_is_the_exact_amplitude(tmp_path, order):
    print("sweep test: the 2.0 V run among 2.0 to 2.6 V in either order")
    runs = make_runs(tmp_path, ["tt_vdd_2.0", "tt_vdd_2.2", "tt_vdd_2.4", "tt_vdd_2.6"])[::order]
    assert sweep.run_folder(runs, "tt", 2.0).name == "tt_vdd_2.0"
    assert sweep.run_folder(runs, "tt", 2.4).name == "tt_vdd_2.4"
    assert sweep.run_folder(runs, "ss_cold", 2.0) is None
    assert sweep.run_folder(runs, "tt", 1.6) is None


def test_settled_run_gives_its_figures(tmp_path):
    print("sweep test: figures of a settled run")
    run = make_runs(tmp_path, ["tt_vdd_2.0"])[0]
    shutil.copy(CASES / "post_settled.log", run / "post.log")
    figures = sweep.rectify_figures(run)
    assert figures["pce_pct"] == pytest.approx(84.494832)
    assert figures["vout_ratio"] == pytest.approx(0.929013)


def test_failed_runs_keep_their_reason(tmp_path):
    print("sweep test: a failed measurement, a search that did not settle, a missing run")
    failed, unsettled = make_runs(tmp_path, ["ff_hot_vdd_2.0", "ss_cold_vdd_1.8"])
    shutil.copy(CASES / "post_double.log", failed / "post.log")
    (unsettled / "run.log").write_text("search pass 9: amplitude 1.7 V against 1.8 V\n")
    assert "double release" in sweep.rectify_figures(failed)["failed"]
    assert sweep.rectify_figures(unsettled) == {"failed": "the amplitude search did not settle"}
    assert sweep.rectify_figures(None) == {"failed": "the run left no folder"}
