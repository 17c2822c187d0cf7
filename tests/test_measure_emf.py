"""EMF measurement tests."""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure_emf.py"
CASES = ROOT / "tests" / "cases" / "emf"
FREQUENCY = 13.56e6
PERIOD = 1.0 / FREQUENCY
OMEGA = 2.0 * math.pi * FREQUENCY
AMPLITUDE = 2.0
CURRENT = 4e-3
VOUT = 1.5
LOAD_OHM = 1000.0

spec = importlib.util.spec_from_file_location("measure_emf", SCRIPT)
measure_emf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_emf)
MeasureError = measure_emf.MeasureError


def time_grid(periods=7.5, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 20e-12, int(periods * PERIOD / 12.5e-12 * 1.05) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= periods * PERIOD]


def active_gate(t, vd, vout, sign, skip=None):
    """A gate low while its own input is above zero, after a 2 ns turn-on, with one period left out if asked."""
    on = (sign * vd > 0) & (np.mod(t, 0.5 * PERIOD) > 2e-9)
    if skip is not None:
        on &= np.floor(t / PERIOD) != skip
    return np.where(on, 0.0, vout)


def wave(mode="passive", vout=VOUT, current=CURRENT, drift=0.0, switch_at=None, skip_p=None, ready=None):
    """Sine input of AMPLITUDE in phase with a sine coil current, and a flat output into LOAD_OHM.

    mode is passive (each gate is its opposite input), active (each gate is driven from its own input) or
    swapped (each gate is its own input); switch_at turns a passive wave active from that time on.
    """
    t = time_grid()
    vd = AMPLITUDE * np.sin(OMEGA * t)
    output = vout * (1.0 + drift * t / t[-1])
    vin_p, vin_n = np.maximum(vd, 0.0), np.maximum(-vd, 0.0)
    gates = {
        "passive": (vin_n, vin_p),
        "active": (active_gate(t, vd, output, +1, skip_p), active_gate(t, vd, output, -1)),
        "swapped": (vin_p, vin_n),
    }
    gate_p, gate_n = gates[mode]
    if switch_at is not None:
        late = t >= switch_at
        active_p, active_n = gates["active"]
        gate_p, gate_n = np.where(late, active_p, gate_p), np.where(late, active_n, gate_n)
    columns = {
        "time": t, "vin_p": vin_p, "vin_n": vin_n, "vout": output,
        "icoil": current * np.sin(OMEGA * t), "iload": output / LOAD_OHM, "gate_p": gate_p, "gate_n": gate_n,
    }
    if ready is not None:
        columns["ready"] = ready(t, output)
    return columns


def write_wave(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.10e")
    return path


def write_run(folder, emfs, rectifier, reference):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "emf_list.txt").write_text(" ".join(emfs) + "\n")
    for word in emfs:
        write_wave(folder / f"emf_{word}_rectifier.dat", rectifier[word])
        write_wave(folder / f"emf_{word}_reference.dat", reference[word])
    return folder


def run_script(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done, figures


def assert_no_summary(figures, failed_circuit):
    assert "vout_ratio_min" not in figures and "mode_changes" not in figures
    assert not [name for name in figures if name.startswith((f"{failed_circuit}_", "vout_ratio"))]


def test_known_answer():
    print("emf test: a passive sine wave with a known VOUT, Vpeak, PCE and gate edges")
    figures = measure_emf.measure(wave())
    assert figures["vout_v"] == pytest.approx(VOUT, rel=1e-6)
    assert figures["vpeak_v"] == pytest.approx(AMPLITUDE, rel=1e-4)
    input_power = 0.5 * AMPLITUDE * CURRENT
    assert figures["pce_pct"] == pytest.approx(100 * VOUT ** 2 / LOAD_OHM / input_power, rel=1e-3)
    assert (figures["gate_p_edges"], figures["gate_n_edges"]) == (10, 10)
    assert figures["mode"] == "passive" and figures["mode_changes"] == 0


def test_gates_are_told_apart():
    print("emf test: an active P gate that skips a period gives 8 edges against the N gate's 10")
    figures = measure_emf.measure(wave("active", skip_p=4))
    assert (figures["gate_p_edges"], figures["gate_n_edges"]) == (8, 10)
    assert figures["mode"] == "active"


def test_gate_on_its_own_input_is_not_passive():
    print("emf test: gates on their own inputs read active, gates on the opposite inputs passive")
    assert measure_emf.measure(wave("swapped"))["mode"] == "active"
    assert measure_emf.measure(wave("passive"))["gate_deviation"] == pytest.approx(0.0, abs=1e-12)


def test_reversed_current_fails():
    print("emf test: a coil current of the wrong sign gives negative input power, which must fail")
    with pytest.raises(MeasureError, match="input power"):
        measure_emf.measure(wave(current=-CURRENT))


def test_unsettled_output_fails():
    print("emf test: an output that rises 1 % over the window is no value")
    with pytest.raises(MeasureError, match="not settled"):
        measure_emf.measure(wave(drift=0.015))


def test_mode_change_counts():
    print("emf test: passive for two periods of the window, then active")
    figures = measure_emf.measure(wave(switch_at=4 * PERIOD))
    assert figures["mode_changes"] == 1
    assert figures["mode"] == "active"


def ready_high(t, vout):
    return vout


def test_rectifier_without_ready_fails(tmp_path):
    print("emf test: a rectifier file without the detector's READY column must fail")
    folder = write_run(tmp_path, ["1.6"], {"1.6": wave("active")}, {"1.6": wave()})
    done, figures = run_script(folder)
    assert done.returncode == 1
    assert "missing column(s) ready" in done.stderr
    assert_no_summary(figures, "rectifier")


def test_ready_column_sets_the_mode():
    print("emf test: a ready column that rises and falls inside the window counts two changes")

    def ready(t, vout):
        return np.where((t > 4.5 * PERIOD) & (t < 5.2 * PERIOD), vout, 0.0)

    figures = measure_emf.measure(wave("active", ready=ready))
    assert figures["mode_changes"] == 2
    assert figures["mode"] == "passive"

    def ready_high(t, vout):
        return vout

    figures = measure_emf.measure(wave("passive", ready=ready_high))
    assert (figures["mode"], figures["mode_changes"]) == ("active", 0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_ratio_in_either_order(order):
    print("emf test: the least ratio is the rectifier's lower output over the reference's, in either order")
    pairs = {
        1.6: {"rectifier": {"vout_v": 1.0, "mode_changes": 0}, "reference": {"vout_v": 1.1}},
        2.0: {"rectifier": {"vout_v": 1.5, "mode_changes": 2}, "reference": {"vout_v": 1.4}},
        2.2: {"rectifier": {"vout_v": 1.6, "mode_changes": 1}, "reference": {"vout_v": 1.58}},
    }
    ordered = dict(list(pairs.items())[::order])
    summary = measure_emf.summarize(ordered)
    assert summary["vout_ratio_min"] == pytest.approx(1.0 / 1.1)
    assert summary["vout_ratio_min_emf_v"] == 1.6
    assert summary["mode_changes"] == 3


def test_emf_labels():
    print("emf test: figure names of 1.6, 2, 2.0 and 1.65 V")
    assert [measure_emf.emf_label(emf) for emf in (1.6, 2, 2.0, 1.65)] == ["1v6", "2v0", "2v0", "1v65"]


def test_whole_run(tmp_path):
    print("emf test: a run folder of two EMFs gives each figure and the summary")
    rectifier = {"1.6": wave("active", vout=1.2, ready=ready_high), "2": wave("active", vout=1.5, ready=ready_high)}
    reference = {"1.6": wave(vout=1.25), "2": wave(vout=1.45)}
    done, figures = run_script(write_run(tmp_path, ["1.6", "2"], rectifier, reference))
    assert done.returncode == 0, done.stderr
    assert figures["rectifier_1v6_vout_v"] == pytest.approx(1.2, rel=1e-6)
    assert figures["reference_2v0_vout_v"] == pytest.approx(1.45, rel=1e-6)
    assert figures["rectifier_2v0_active"] == 1 and figures["reference_2v0_active"] == 0
    assert figures["vout_ratio_min"] == pytest.approx(1.2 / 1.25, rel=1e-6)
    assert figures["vout_ratio_min_emf_v"] == 1.6
    assert figures["mode_changes"] == 0


def test_missing_file_fails(tmp_path):
    print("emf test: an EMF listed without its reference file gives the rectifier's figures and no summary")
    folder = write_run(tmp_path, ["1.6"], {"1.6": wave("active", ready=ready_high)}, {"1.6": wave()})
    (folder / "emf_1.6_reference.dat").unlink()
    done, figures = run_script(folder)
    assert done.returncode == 1
    assert "cannot read" in done.stderr
    assert figures["rectifier_1v6_vout_v"] == pytest.approx(VOUT, rel=1e-6)
    assert_no_summary(figures, "reference")


def test_reference_that_is_not_passive_fails(tmp_path):
    print("emf test: a reference whose gates are driven is a fault of the bench")
    folder = write_run(tmp_path, ["1.6"], {"1.6": wave("active", ready=ready_high)}, {"1.6": wave("active")})
    done, figures = run_script(folder)
    assert done.returncode == 1
    assert "do not follow" in done.stderr
    assert_no_summary(figures, "reference")


@pytest.mark.parametrize("case, message", [
    ("garbled_list", "is not an EMF"),
    ("empty_list", "lists no EMF"),
    ("repeated_list", "listed twice"),
    ("garbled_number", "is not a number"),
    ("missing_column", "missing column"),
])
def test_garbled_input_fails(tmp_path, case, message):
    print(f"emf test: the {case.replace('_', ' ')} case must fail")
    # Case waveforms are kept as text files, since the repository ignores .dat files
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    for text in folder.glob("*.txt"):
        if text.name != "emf_list.txt":
            text.rename(folder / f"emf_1.6_{text.stem}.dat")
    done, figures = run_script(folder)
    assert done.returncode == 1
    assert message in done.stderr
    assert not figures
