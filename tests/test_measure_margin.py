"""Start-up margin measurement tests."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "benches" / "measure_margin.py"
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(SCRIPT.parent))

from test_measure_rectify import PERIOD, rectifier_wave  # noqa: E402

spec = importlib.util.spec_from_file_location("measure_margin", SCRIPT)
measure_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_margin)

HOLD = measure_margin.HOLD_PERIODS * PERIOD
SUPPLY_A = 100e-6
LOAD_OHM = 2000.0


def staircase(levels, currents):
    """Held output levels with a constant switch current on each, gates idle and no release."""
    t = np.arange(0.0, len(levels) * HOLD, 20e-12)
    index = np.minimum((t / HOLD).astype(int), len(levels) - 1)
    vd = 1.9 * np.sign(np.sin(2 * np.pi * t / PERIOD) + 1e-9)
    return {
        "time": t,
        "vin_p": np.maximum(vd, 0.0),
        "vin_n": np.maximum(-vd, 0.0),
        "vout": np.asarray(levels)[index],
        "iswitch": np.asarray(currents)[index],
        "isupply": np.full_like(t, SUPPLY_A),
        "gate_p": np.full_like(t, 2.0),
        "gate_n": np.full_like(t, 2.0),
        "iload": np.asarray(levels)[index] / LOAD_OHM,
    }


def write_wave(path, wave, names=measure_margin.COLUMNS):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([wave[name] for name in names]), fmt="%.9e")
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return result, figures


def currents_for(levels, margins_ua):
    return [level / LOAD_OHM + SUPPLY_A + margin * 1e-6 for level, margin in zip(levels, margins_ua)]


LEVELS = [0.4, 0.8, 1.2, 1.6, 1.6, 1.2, 0.8, 0.4]


# Known answer, worst level on either side of the staircase
@pytest.mark.parametrize("margins, worst, level", [
    ([50, -10, 40, -500, -500, 30, -30, 60], -30, 0.8),
    ([50, -40, 40, -500, -500, 30, -20, 60], -40, 0.8),
    ([-70, 10, 40, -500, -500, 30, 20, 60], -70, 0.4),
])
def test_margin_known_answer(tmp_path, margins, worst, level):
    wave = staircase(LEVELS, currents_for(LEVELS, margins))
    result, figures = run(write_wave(tmp_path / "margin.dat", wave))
    assert result.returncode == 0, result.stderr
    assert figures["margin_ua"] == pytest.approx(worst, abs=0.5)
    assert figures["margin_level_v"] == pytest.approx(level, abs=1e-3)
    up = min(margin for margin, value in zip(margins[:4], LEVELS[:4]) if value < 1.5)
    down = min(margin for margin, value in zip(margins[4:], LEVELS[4:]) if value < 1.5)
    assert figures["margin_up_ua"] == pytest.approx(up, abs=0.5)
    assert figures["margin_down_ua"] == pytest.approx(down, abs=0.5)
    assert "release_low_ns" not in figures


def test_release_delay_read_from_switch_current():
    periods = len(LEVELS) * measure_margin.HOLD_PERIODS
    wave = rectifier_wave(periods=periods, delay_p=2e-9, delay_n=1e-9)
    index = np.minimum((wave["time"] / HOLD).astype(int), len(LEVELS) - 1)
    wave["vout"] = np.asarray(LEVELS)[index]
    wave["gate_p"] = wave["gate_p"] / 1.8 * wave["vout"]
    wave["gate_n"] = wave["gate_n"] / 1.8 * wave["vout"]
    wave["isupply"] = np.zeros_like(wave["time"])
    wave["iload"] = wave["vout"] / LOAD_OHM
    rows = measure_margin.measure_levels(wave)
    figures = measure_margin.summarize(rows)
    assert figures["release_low_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["takeover_v"] == pytest.approx(0.4, abs=1e-3)
    assert all(len(row["delays"]) == 10 for row in rows)


# Broken input
@pytest.mark.parametrize("fault", ["missing file", "missing column", "odd levels", "nan"])
def test_broken_input_fails(tmp_path, fault):
    path = tmp_path / "margin.dat"
    wave = staircase(LEVELS, currents_for(LEVELS, [10] * 8))
    if fault == "missing column":
        write_wave(path, wave, [name for name in measure_margin.COLUMNS if name != "isupply"])
    elif fault == "odd levels":
        short = staircase(LEVELS[:5], currents_for(LEVELS[:5], [10] * 5))
        write_wave(path, short)
    elif fault == "nan":
        wave["iswitch"][100] = np.nan
        write_wave(path, wave)
    result, figures = run(path)
    assert result.returncode != 0
    assert figures == {}
    assert "error" in result.stderr
