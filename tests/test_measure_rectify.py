"""Rectify measurement tests."""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure_rectify.py"
FREQUENCY = 13.56e6
PERIOD = 1.0 / FREQUENCY
OMEGA = 2.0 * math.pi * FREQUENCY
CURRENT = 2.83e-3
OFFSET = 0.3 * PERIOD
VD_RAMP = 0.1e-9
GATE_RAMP = 0.2e-9
TURN_ON = 1.5e-9
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*)$")
NAMES = {
    "vpeak_v", "vout_ratio", "pce_pct", "reverse_charge_pct", "forward_charge_pc", "bias_ua",
    "gate_edges", "turnoff_delay_ns", "turnoff_delay_p_ns", "turnoff_delay_n_ns",
    "release_min_ns", "release_max_ns", "window_start_ns", "window_end_ns",
}

spec = importlib.util.spec_from_file_location("measure_rectify", SCRIPT)
measure_rectify = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_rectify)


def time_grid(periods, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 20e-12, int(periods * PERIOD / 12.5e-12 * 1.05) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= periods * PERIOD]


def pulses(t, intervals, ramp):
    """Sum of unit pulses with linear edges centered on the interval ends."""
    level = np.zeros_like(t)
    for rise, fall in intervals:
        level += np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - fall) / ramp + 0.5, 0, 1)
    return level


def rectifier_wave(shape="square", amplitude=1.9, vout=1.8, periods=7, delay_p=0.0, delay_n=0.0,
                   skip_p=None, double_p=None, current_lead=0.0, flip_lag=0.0, issa=None, load_ohm=2000.0, seed=1):
    """Idealized rectifier waveforms, with the releases timed from current zeros at OFFSET + k T / 2."""
    t = time_grid(periods, seed)
    icoil = CURRENT * np.sin(OMEGA * (t - OFFSET + current_lead))

    # Place the current zeros and the releases
    cycles = range(-1, periods + 1)
    rising_zero = [OFFSET + k * PERIOD for k in cycles]
    falling_zero = [zero + 0.5 * PERIOD for zero in rising_zero]
    release_n = [zero + delay_n for zero in rising_zero]
    release_p = [zero + delay_p for zero in falling_zero]

    # Build the gate on-intervals
    on_p = [(release + TURN_ON, off) for release, off in zip(release_n, release_p)]
    on_n = [(release + TURN_ON, off) for release, off in zip(release_p, release_n[1:])]
    if skip_p is not None:
        index = skip_p + 1
        on_p[index:index + 2] = [(on_p[index][0], on_p[index + 1][1])]
    if double_p is not None:
        index = double_p + 1
        on, off = on_p[index]
        on_p[index:index + 1] = [(on, off - 10e-9), (off - 8e-9, off)]
    conduct_p = pulses(t, on_p, GATE_RAMP)
    conduct_n = pulses(t, on_n, GATE_RAMP)
    gate_p = vout * (1 - conduct_p)
    gate_n = vout * (1 - conduct_n)

    # Shape Vd, flipping at the later of release and current zero, or later where the input node holds it
    if shape == "sine":
        vd = amplitude * np.sin(OMEGA * (t - OFFSET))
    else:
        positive = [
            (max(release, zero) + 0.5 * VD_RAMP + flip_lag, max(late, fall) + 0.5 * VD_RAMP + flip_lag)
            for release, zero, late, fall in zip(release_n, rising_zero, release_p, falling_zero)
        ]
        vd = amplitude * (2 * pulses(t, positive, VD_RAMP) - 1)

    # Pass the coil current through the switch of the upper input while it is on; the rest charges the input node
    iswitch = np.where(vd > 0, icoil * conduct_p, -icoil * conduct_n)

    return {
        "time": t,
        "vin_p": np.maximum(vd, 0.0),
        "vin_n": np.maximum(-vd, 0.0),
        "vout": np.full_like(t, vout),
        "icoil": icoil,
        "iswitch": iswitch,
        "gate_p": gate_p,
        "gate_n": gate_n,
        "issa": np.full_like(t, 40e-6) if issa is None else issa(t),
        "iload": np.full_like(t, vout / load_ohm),
        "switching_times": sorted(time for interval in on_p + on_n for time in interval),
    }


def write_wave(path, wave, names=None):
    names = names or measure_rectify.COLUMNS
    data = np.column_stack([wave[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e")
    return path


def run_measure(path, *options, env=None):
    if env is None:
        env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_VDD"}
    env = dict(env, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *options, str(path)],
        capture_output=True, text=True, env=env, timeout=120,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def assert_fails(result, figures, reason=None):
    assert result.returncode != 0
    assert figures == {}
    assert "error" in result.stderr
    if reason:
        assert reason in result.stderr


def measure_wave(wave):
    return measure_rectify.measure(wave)


# Crossing helper
def test_crossings_handle_exact_zeros():
    t = np.arange(9.0)
    x = np.array([-1.0, 0.0, 0.0, 1.0, 0.0, -1.0, -2.0, 0.0, -1.0])
    assert measure_rectify.crossings(t, x, +1).tolist() == [1.5]
    assert measure_rectify.crossings(t, x, -1).tolist() == [4.0]
    assert measure_rectify.crossings(t, np.array([-1.0, 3.0] * 4 + [1.0]), 0).tolist() == [0.25, 1.75, 2.25, 3.75, 4.25, 5.75, 6.25]


# Efficiency
@pytest.mark.parametrize("load_ohm", [1000.0, 2000.0])
def test_pce_known_input_power(tmp_path, load_ohm):
    amplitude, vout = 2.0, 1.8
    path = write_wave(tmp_path / "rectify.dat", rectifier_wave(amplitude=amplitude, vout=vout, load_ohm=load_ohm))
    result, figures = run_measure(path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == NAMES
    expected = 100 * (vout**2 / load_ohm) / (2 / math.pi * amplitude * CURRENT)
    assert figures["pce_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["gate_edges"] == 20


def test_pce_at_2_kohm_reads_half_of_1_kohm():
    light = measure_wave(rectifier_wave(load_ohm=2000.0))
    heavy = measure_wave(rectifier_wave(load_ohm=1000.0))
    assert light["pce_pct"] == pytest.approx(0.5 * heavy["pce_pct"], rel=1e-6)


def test_output_power_above_input_power_fails(tmp_path):
    path = write_wave(tmp_path / "rectify.dat", rectifier_wave(amplitude=2.0, vout=1.8, load_ohm=300.0))
    result, figures = run_measure(path)
    assert_fails(result, figures, "outside 0 to 100 %")


def test_negative_load_current_fails():
    wave = rectifier_wave()
    wave["iload"] = -wave["iload"]
    with pytest.raises(measure_rectify.MeasureError, match="outside 0 to 100 %"):
        measure_wave(wave)


# Amplitude
def test_vpeak_and_vout_ratio_on_sine():
    figures = measure_wave(rectifier_wave(shape="sine", amplitude=2.0, vout=1.7))
    assert figures["vpeak_v"] == pytest.approx(2.0, rel=1e-4)
    assert figures["vout_ratio"] == pytest.approx(0.85, rel=1e-4)
    assert figures["window_end_ns"] - figures["window_start_ns"] == pytest.approx(5 * PERIOD * 1e9, rel=1e-5)
    assert figures["window_end_ns"] == pytest.approx((OFFSET + 6 * PERIOD) * 1e9, abs=1e-3)


# Reverse charge
def test_gate_feedthrough_on_vout_pin_is_ignored(tmp_path):
    wave = rectifier_wave()
    spiked = dict(wave, iswitch=wave["iswitch"].copy())
    spike = 1.7e-12
    width = 50e-12
    for edge in wave["switching_times"]:
        for centre, sign in ((edge, 1.0), (edge + 0.3e-9, -1.0)):
            shape = np.exp(-0.5 * ((wave["time"] - centre) / width) ** 2) / (width * math.sqrt(2 * math.pi))
            spiked["iswitch"] += sign * spike * shape
    shuffled = ["issa", "gate_n", "iswitch", "iload", "vout", "time", "icoil", "vin_n", "gate_p", "vin_p"]
    plain_result, plain = run_measure(write_wave(tmp_path / "plain.dat", wave))
    spiked_result, spiked = run_measure(write_wave(tmp_path / "spiked.dat", spiked, shuffled))
    assert plain_result.returncode == 0, plain_result.stderr
    assert spiked_result.returncode == 0, spiked_result.stderr
    # The spike on each release holds the current above zero for a few tens of picoseconds longer
    timing = ("turnoff_delay_ns", "turnoff_delay_p_ns", "turnoff_delay_n_ns", "release_min_ns", "release_max_ns")
    for name in timing:
        assert spiked.pop(name) == pytest.approx(plain.pop(name), abs=0.1)
    assert spiked.pop("forward_charge_pc") == pytest.approx(plain.pop("forward_charge_pc"), rel=1e-4)
    assert spiked.pop("reverse_charge_pct") < 0.05
    assert plain.pop("reverse_charge_pct") < 0.05
    assert spiked == plain


def test_late_release_reverse_charge():
    late = 3e-9
    figures = measure_wave(rectifier_wave(delay_p=late, delay_n=late))
    per_release_pc = figures["reverse_charge_pct"] / 100 * figures["forward_charge_pc"] / 2
    slope = OMEGA * CURRENT
    assert per_release_pc == pytest.approx(0.5 * slope * late**2 * 1e12, rel=0.1)

    # Count forward charge from the turn-on, which follows the other switch's release by TURN_ON
    forward_pc = 2 * CURRENT / OMEGA * (1 + math.cos(OMEGA * (late + TURN_ON))) * 1e12
    assert figures["forward_charge_pc"] == pytest.approx(forward_pc, rel=0.01)


def test_early_release_on_capacitive_input_reads_no_reverse_charge():
    wave = rectifier_wave(delay_p=-1e-9, delay_n=-1e-9, flip_lag=2e-9)
    figures = measure_wave(wave)
    assert figures["reverse_charge_pct"] == 0.0
    assert figures["release_max_ns"] < 0.0

    # The coil current alone would show reverse charge while the input node holds Vd
    vd = wave["vin_p"] - wave["vin_n"]
    assert np.any((vd > 0) & (wave["icoil"] < -0.1 * CURRENT))


def test_leading_coil_current_is_a_late_release():
    lead = 5e-9
    figures = measure_wave(rectifier_wave(current_lead=lead))
    assert figures["turnoff_delay_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["gate_edges"] == 20
    per_release_pc = figures["reverse_charge_pct"] / 100 * figures["forward_charge_pc"] / 2
    assert per_release_pc == pytest.approx(CURRENT / OMEGA * (1 - math.cos(OMEGA * lead)) * 1e12, rel=0.05)


def test_feedthrough_glitch_before_release_keeps_the_zero():
    late = 3e-9
    wave = rectifier_wave(delay_p=late, delay_n=late)
    t = wave["time"]

    # Lift the reverse current above zero just before each release, as a fast gate edge can
    for k in range(-1, 8):
        for release in (OFFSET + (k + 0.5) * PERIOD + late, OFFSET + k * PERIOD + late):
            wave["iswitch"] += 2.5e-3 * np.exp(-(((t - release + 0.4e-9) / 0.1e-9) ** 2))
    figures = measure_wave(wave)
    assert figures["turnoff_delay_p_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["turnoff_delay_n_ns"] == pytest.approx(3.0, abs=0.05)


# Turn-off delay
@pytest.mark.parametrize("delay_p, delay_n", [(-1e-9, 2e-9), (2e-9, -1e-9)])
def test_turnoff_delay_both_orders(tmp_path, delay_p, delay_n):
    path = write_wave(tmp_path / "rectify.dat", rectifier_wave(delay_p=delay_p, delay_n=delay_n))
    result, figures = run_measure(path)
    assert result.returncode == 0, result.stderr

    # An early release cuts the switch current off, so it reads as half the gate edge before the zero
    early = -0.5 * GATE_RAMP * 1e9
    assert figures["turnoff_delay_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["turnoff_delay_p_ns"] == pytest.approx(max(delay_p * 1e9, early), abs=0.02)
    assert figures["turnoff_delay_n_ns"] == pytest.approx(max(delay_n * 1e9, early), abs=0.02)
    assert figures["release_min_ns"] == pytest.approx(early, abs=0.02)
    assert figures["release_max_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["gate_edges"] == 20


def test_early_release_keeps_its_sign():
    figures = measure_wave(rectifier_wave(delay_p=-1e-9, delay_n=-1e-9))
    assert figures["turnoff_delay_ns"] == pytest.approx(-0.5 * GATE_RAMP * 1e9, abs=0.02)
    assert figures["release_max_ns"] < 0.0


def test_late_release_ignores_later_recrossing():
    wave = rectifier_wave(delay_p=6e-9, delay_n=6e-9, flip_lag=1.5e-9)
    t = wave["time"]

    # Swing the switch current back across zero after each release, as the input transition can
    for k in range(-1, 8):
        for release in (OFFSET + (k + 0.5) * PERIOD + 6e-9, OFFSET + k * PERIOD + 6e-9):
            wave["iswitch"] += 1.8e-3 * np.exp(-(((t - release - 0.7e-9) / 0.2e-9) ** 2))
    figures = measure_wave(wave)
    assert figures["turnoff_delay_p_ns"] == pytest.approx(6.0, abs=0.05)
    assert figures["turnoff_delay_n_ns"] == pytest.approx(6.0, abs=0.05)
    assert figures["release_min_ns"] == pytest.approx(6.0, abs=0.05)


def test_drifting_output_fails(tmp_path):
    wave = rectifier_wave()
    wave["vout"] = 1.8 - 0.02 * wave["time"] / wave["time"][-1]
    path = write_wave(tmp_path / "rectify.dat", wave)
    result, figures = run_measure(path)
    assert_fails(result, figures, "not settled")


# Switching faults
def test_double_release_fails(tmp_path):
    path = write_wave(tmp_path / "rectify.dat", rectifier_wave(double_p=3))
    result, figures = run_measure(path)
    assert_fails(result, figures, "double release")


def test_missed_release_reads_18_edges(tmp_path):
    path = write_wave(tmp_path / "rectify.dat", rectifier_wave(delay_p=1e-9, skip_p=3))
    result, figures = run_measure(path)
    assert result.returncode == 0, result.stderr
    assert figures["gate_edges"] == 18
    assert figures["turnoff_delay_p_ns"] == pytest.approx(1.0, abs=0.05)


def test_switch_without_release_fails():
    wave = rectifier_wave()
    wave["gate_n"] = np.zeros_like(wave["time"])
    with pytest.raises(measure_rectify.MeasureError, match="no release of the n switch"):
        measure_wave(wave)


def test_reversed_power_fails():
    wave = rectifier_wave()
    wave["icoil"] = -wave["icoil"]
    with pytest.raises(measure_rectify.MeasureError, match="input power"):
        measure_wave(wave)


def test_switch_without_current_fails():
    wave = rectifier_wave()
    wave["iswitch"] = np.zeros_like(wave["time"])
    with pytest.raises(measure_rectify.MeasureError, match="no forward current"):
        measure_wave(wave)


# Bias current
def test_bias_current_mean():
    ripple = lambda t: 40e-6 + 10e-6 * np.sin(2 * OMEGA * t)
    figures = measure_wave(rectifier_wave(issa=ripple))
    assert figures["bias_ua"] == pytest.approx(40.0, abs=0.01)


# Broken input
def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def broken_file(tmp_path, fault):
    path = tmp_path / "rectify.dat"
    if fault == "missing file":
        return path
    if fault == "empty":
        path.write_text("")
        return path
    if fault == "header only":
        path.write_text(" ".join(measure_rectify.COLUMNS) + "\n")
        return path
    if fault == "missing column":
        return write_wave(path, rectifier_wave(), [name for name in measure_rectify.COLUMNS if name != "issa"])
    if fault == "too short":
        return write_wave(path, rectifier_wave(periods=5))
    write_wave(path, rectifier_wave())
    if fault == "text field":
        edit_line(path, 200, lambda line: line.replace(line.split()[3], "abc"))
    elif fault == "nan":
        edit_line(path, 300, lambda line: line.replace(line.split()[4], "nan"))
    elif fault == "short row":
        edit_line(path, 400, lambda line: " ".join(line.split()[:-1]))
    elif fault == "time backwards":
        edit_line(path, 500, lambda line: line.replace(line.split()[0], "0.0", 1))
    return path


@pytest.mark.parametrize("fault", [
    "missing file", "empty", "header only", "missing column", "too short",
    "text field", "nan", "short row", "time backwards",
])
def test_broken_input_fails(tmp_path, fault):
    result, figures = run_measure(broken_file(tmp_path, fault))
    assert_fails(result, figures)


# Target amplitude
@pytest.mark.parametrize("amplitude, passes", [(2.0, True), (2.05, False)])
def test_target_amplitude_option(tmp_path, amplitude, passes):
    path = write_wave(tmp_path / "rectify.dat", rectifier_wave(shape="sine", amplitude=amplitude, vout=1.7))
    result, figures = run_measure(path, "--target-vpeak", "2.0")
    if passes:
        assert result.returncode == 0, result.stderr
        assert figures["vpeak_v"] == pytest.approx(2.0, rel=1e-4)
    else:
        assert_fails(result, figures, "target")


def test_target_amplitude_from_environment(tmp_path):
    path = write_wave(tmp_path / "rectify.dat", rectifier_wave(shape="sine", amplitude=2.05, vout=1.7))
    environment = dict(os.environ, SIGNOFF_VDD="2.0")
    result, figures = run_measure(path, env=environment)
    assert_fails(result, figures, "target")
    result, figures = run_measure(path, "--tolerance-pct", "3", env=environment)
    assert result.returncode == 0, result.stderr
