"""EMF sweep record tests."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/emf_sweep"
sys.path.insert(0, str(ROOT / "doc"))
import emf_sweep  # noqa: E402


def make_run(base, name, log=None):
    run = base / name
    run.mkdir(parents=True)
    if log:
        shutil.copy(CASES / log, run / "post.log")
    return run


def test_settled_run_gives_both_circuits(tmp_path):
    print("emf sweep test: figures of both circuits at 1.6 V from a settled run of four EMFs")
    result = emf_sweep.run_figures(make_run(tmp_path, "ss_cold_emf_1.6", "post_settled.log"), 1.6)
    assert result["rectifier"]["vout_v"] == pytest.approx(0.42269)
    assert result["reference"]["vout_v"] == pytest.approx(1.134094)
    assert result["rectifier"]["active"] == 1 and result["reference"]["active"] == 0
    assert result["vout_ratio"] == pytest.approx(0.372712)


def test_run_of_another_emf_gives_no_figures(tmp_path):
    print("emf sweep test: a log of EMF 1.6 to 2.2 V read as EMF 1.7 V gives no figures")
    result = emf_sweep.run_figures(make_run(tmp_path, "ss_cold_emf_1.7", "post_settled.log"), 1.7)
    assert result == {"rectifier": {"failed": "the measurement printed no figures"},
                      "reference": {"failed": "the measurement printed no figures"}, "vout_ratio": None}


def test_failed_runs_keep_their_reason(tmp_path):
    print("emf sweep test: an unsettled output, a run with no measurement, a missing run")
    unsettled = emf_sweep.run_figures(make_run(tmp_path, "tt_emf_1.6", "post_unsettled.log"), 1.6)
    assert "output not settled" in unsettled["rectifier"]["failed"]
    assert unsettled["reference"]["vout_v"] == pytest.approx(1.137721)
    assert unsettled["vout_ratio"] is None
    silent = make_run(tmp_path, "tt_emf_1.7")
    (silent / "run.log").write_text("emf 1.7 V: cold start\n")
    assert emf_sweep.run_figures(silent, 1.7)["rectifier"] == {"failed": "the simulation left no measurement"}
    missing = emf_sweep.run_figures(tmp_path / "tt_emf_1.8", 1.8)
    assert missing["reference"] == {"failed": "the run left no folder"}
