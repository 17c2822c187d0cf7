"""Model bench tests."""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWITCH = ("switch_p_ohm", "switch_n_ohm", "pair_p_ohm", "pair_n_ohm", "gate_p_on", "gate_n_on")

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
sys.modules["model_bench"] = model_bench
spec.loader.exec_module(model_bench)


def measured(text, name):
    return float(re.search(rf"(?m)^{name}\s*=\s*(\S+)\s+from=", text)[1])


def read_bias(name):
    wave = model_bench.measure_rectify.read_waveform(CASES / name, model_bench.BIAS_COLUMNS)
    return wave["vin"], wave["vsupply"], wave["issa"]


# Printed values

def test_switch_log_gives_known_values():
    text = (CASES / "model_switch.log").read_text()
    figures = model_bench.parse_figures(text, SWITCH)
    print(f"switch figures {figures}")
    assert figures["switch_p_ohm"] == pytest.approx(30.57509, abs=1e-5)
    assert figures["pair_n_ohm"] == pytest.approx(9.0546, abs=1e-5)
    assert figures["gate_p_on"] == pytest.approx(8.669382e-4)


def test_switch_resistance_is_the_slope_between_plateaus():
    # The printed resistance must be the slope of the measured plateaus, not a ratio or its inverse
    text = (CASES / "model_switch.log").read_text()
    figures = model_bench.parse_figures(text, SWITCH)
    for side in ("p", "n"):
        slope = (measured(text, f"drop_{side}_high") - measured(text, f"drop_{side}_low")) / (
            measured(text, f"current_{side}_high") - measured(text, f"current_{side}_low"))
        assert figures[f"switch_{side}_ohm"] == pytest.approx(slope, rel=1e-5)
        pair_slope = (measured(text, f"pair_{side}_high") - measured(text, f"pair_{side}_low")) / (
            measured(text, f"pair_current_{side}_high") - measured(text, f"pair_current_{side}_low"))
        assert figures[f"pair_{side}_ohm"] == pytest.approx(pair_slope, rel=1e-5)
        assert pair_slope > 0


def test_measure_lines_are_not_taken_for_printed_values():
    text = (CASES / "model_switch.log").read_text()
    with pytest.raises(model_bench.BenchError, match="drop_p_low is not printed"):
        model_bench.parse_figures(text, ("drop_p_low",))


def test_garbled_value_fails():
    text = (CASES / "model_switch_garbled.log").read_text()
    with pytest.raises(model_bench.BenchError, match="switch_p_ohm is printed as '3.0575O9e\\+01'"):
        model_bench.parse_figures(text, SWITCH)


def test_missing_value_fails():
    text = (CASES / "model_switch_missing.log").read_text()
    with pytest.raises(model_bench.BenchError, match="pair_n_ohm is not printed"):
        model_bench.parse_figures(text, SWITCH)


def test_non_finite_and_conflicting_values_fail():
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.parse_figures("release_ns = nan\n", ("release_ns",))
    with pytest.raises(model_bench.BenchError, match="2 different values"):
        model_bench.parse_figures("release_ns = 1.2\nrelease_ns = 1.3\n", ("release_ns",))


def test_failed_measure_fails_the_run():
    text = (CASES / "model_release_failed.log").read_text()
    with pytest.raises(model_bench.BenchError, match="failed!"):
        model_bench.check_log(text, 0, "model_release.sp")
    with pytest.raises(model_bench.BenchError, match="release_ns is not printed"):
        model_bench.parse_figures(text, ("release_ns", "turnon_ns"))


def test_return_code_fails_the_run():
    text = (CASES / "model_switch.log").read_text()
    model_bench.check_log(text, 0, "model_switch.sp")
    with pytest.raises(model_bench.BenchError, match="exited with 1"):
        model_bench.check_log(text, 1, "model_switch.sp")


# Bias table

def test_falling_sweep_keeps_the_conducting_branch():
    # 50 + 40 f uA above the release at IN / VDD = 1.0, where IN steps up by 0.02, then 30 f uA
    vin, vsupply, current = read_bias("model_bias_falling.txt")
    table = model_bench.bias_table(vin, vsupply, current) * 1e6
    grid = np.array(model_bench.BIAS_GRID)
    print(f"falling sweep table {np.round(table, 3)}")
    above = grid > 1.0 + 1e-9
    assert table[above] == pytest.approx(50 + 40 * grid[above], abs=0.05)
    below = grid < 1.0 - 1e-9
    assert table[below] == pytest.approx(30 * grid[below], abs=0.05)


def test_sweep_in_either_order_gives_one_table():
    vin, vsupply, current = read_bias("model_bias_rising.txt")
    rising = model_bench.bias_table(vin, vsupply, current) * 1e6
    falling = model_bench.bias_table(vin[::-1], vsupply[::-1], current[::-1]) * 1e6
    print(f"rising sweep table {np.round(rising, 3)}")
    assert rising == pytest.approx(30 * np.array(model_bench.BIAS_GRID), abs=0.01)
    assert falling == pytest.approx(rising, abs=1e-9)


def test_displacement_current_is_taken_off():
    vin, vsupply, current = read_bias("model_bias_rising.txt")
    table = model_bench.bias_table(vin, vsupply, current - 0.3e-6, displacement=-0.3e-6) * 1e6
    assert table == pytest.approx(30 * np.array(model_bench.BIAS_GRID), abs=0.01)
    assert table[0] >= 0


def test_negative_bias_current_fails():
    vin, vsupply, current = read_bias("model_bias_rising.txt")
    with pytest.raises(model_bench.BenchError, match="bias current is -0.300 uA at IN / VDD 0"):
        model_bench.bias_table(vin, vsupply, current - 0.3e-6)
    leaky = model_bench.bias_table(vin, vsupply, current - 0.004e-6)
    assert leaky[0] == 0.0


def test_sweep_that_misses_the_table_top_fails():
    vin, vsupply, current = read_bias("model_bias_rising.txt")
    short = vin <= 1.0 * vsupply
    with pytest.raises(model_bench.BenchError, match="covers IN / VDD"):
        model_bench.bias_table(vin[short], vsupply[short], current[short])


def test_missing_bias_file_fails():
    with pytest.raises(model_bench.measure_rectify.MeasureError, match="cannot read"):
        model_bench.measure_rectify.read_waveform(CASES / "model_bias_absent.txt", model_bench.BIAS_COLUMNS)


# Picks from lists

def test_worst_is_the_same_in_either_order():
    assert model_bench.worst([16.2, 17.1]) == 17.1
    assert model_bench.worst([17.1, 16.2]) == 17.1
    assert model_bench.worst([0.4, -0.7], pick=min) == -0.7
    assert model_bench.worst([-0.7, 0.4], pick=min) == -0.7
    with pytest.raises(model_bench.BenchError):
        model_bench.worst([])


def test_nearest_supply_in_either_order():
    grid = [1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4, 2.6]
    assert grid[model_bench.nearest_index(grid, 1.852)] == 1.8
    assert grid[model_bench.nearest_index(grid, 1.95)] == 2.0
    backwards = grid[::-1]
    assert backwards[model_bench.nearest_index(backwards, 1.852)] == 1.8
    assert grid[model_bench.nearest_index(grid, 3.5)] == 2.6


# Settings and decks

def test_settings_need_every_variable(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "2.0", "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    assert model_bench.read_settings(environ)["vpeak"] == 2.0
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_DIR not set"):
        model_bench.read_settings({**environ, "SIGNOFF_DIR": ""})
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.read_settings({**environ, "SIGNOFF_VDD": "2.0V"})
    with pytest.raises(model_bench.BenchError, match="is missing"):
        model_bench.read_settings({**environ, "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})


def test_deck_takes_the_corner_in_place_of_the_project_cells():
    deck = (ROOT / "benches" / "model_release.sp").read_text()
    text = model_bench.corner_deck(deck, ROOT / "benches", Path("/run/header.spice"), Path("/run/cells.spice"),
                                   {"vdd": 2.0, "supply": 1.4})
    lines = text.splitlines()
    assert lines[0] == "floe-bridge switch timing testbench"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("netlist/" in line for line in lines)
    assert lines[-3:] == [".param vdd=2", ".param supply=1.4", ".end"]


def test_rectify_deck_resolves_its_includes():
    deck = (ROOT / "benches" / "rectify.sp").read_text()
    bridge = model_bench.top_subcircuit((ROOT / "netlist" / "floe_bridge.sp").read_text())
    text = model_bench.corner_deck(deck, ROOT / "benches", Path("/run/header.spice"), Path("/run/cells.spice"),
                                   {"vdd": 1.6}, bridge)
    includes = re.findall(r"(?m)^\s*\.include\s+(\S+)", text)
    assert includes == ["/run/header.spice", "/run/cells.spice", str(ROOT / "benches" / "coil_tank.sp"),
                        str(ROOT / "benches" / "search_start.sp"), str(ROOT / "benches" / "search.ctl")]
    assert text.count(".subckt floe_bridge ") == 1
    assert ".param vdd=1.6\n.end" in text


def test_deck_without_title_fails():
    with pytest.raises(model_bench.BenchError, match="title"):
        model_bench.corner_deck("* no title\n.end\n", ROOT / "benches", Path("/h"), Path("/c"), {})
    with pytest.raises(model_bench.BenchError, match="floe_bridge"):
        model_bench.top_subcircuit(".include floe_core.sp\n")
