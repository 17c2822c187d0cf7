"""PCE model tests."""

import copy
import functools
import json
import math
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "floe_model.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import floe_model  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RESISTANCES = ("switch_p_ohm", "switch_n_ohm", "pair_p_ohm", "pair_n_ohm")


def typical():
    return floe_model.load_blocks(CASES / "blocks_typical.json")


def with_tables(blocks, **tables):
    changed = copy.deepcopy(blocks)
    for name, values in tables.items():
        setattr(changed, name, list(values))
    return changed


@functools.lru_cache(maxsize=None)
def solved(case="typical", vpeak=2.0, scale_resistance=1.0, release_ns=None, gate_charge_pc=None):
    """Solve a case once, with a resistance scale, one release delay or one gate charge over the grid."""
    blocks = floe_model.load_blocks(CASES / f"blocks_{case}.json")
    grid = len(blocks.vdd_v)
    tables = {name: [scale_resistance * value for value in getattr(blocks, name)] for name in RESISTANCES}
    if release_ns is not None:
        tables["release_ns"] = [release_ns] * grid
    if gate_charge_pc is not None:
        tables["gate_charge_pc"] = [gate_charge_pc] * grid
    print(f"solving {case} at {vpeak} V peak, resistance x{scale_resistance}, release {release_ns} ns, "
          f"gate charge {gate_charge_pc} pC")
    return floe_model.solve(with_tables(blocks, **tables), vpeak)


def run_command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# Known answers

def test_near_ideal_switches_lose_almost_nothing():
    result = solved("ideal")
    assert abs(result.vpeak_v / 2.0 - 1) < 0.005
    assert result.vout_ratio > 0.97
    assert result.pce_pct > 97.0


def test_typical_case_hits_its_amplitude_and_settles():
    result = solved()
    assert abs(result.vpeak_v / 2.0 - 1) < 0.005
    assert 0.85 < result.vout_ratio < 0.97
    assert 75.0 < result.pce_pct < 95.0
    assert result.pin_mw > result.pout_mw > 0
    assert result.pout_mw == pytest.approx(1e3 * result.vout_v ** 2 / 1e3, rel=0.005)


def test_conduction_loss_doubles_with_resistance():
    single = solved().losses_mw["conduction"]
    double = solved(scale_resistance=2.0).losses_mw["conduction"]
    assert 1.6 < double / single < 2.4


@pytest.mark.parametrize("release_ns", [1.0, 2.5])
def test_reverse_charge_follows_release_delay(release_ns):
    result = solved(release_ns=release_ns)
    expected_pc = 0.5 * result.slope_ma_per_ns * release_ns ** 2
    assert result.release_ns == pytest.approx(release_ns)
    assert result.reverse_charge_pc == pytest.approx(expected_pc, rel=0.25)
    assert result.reverse_charge_pct == pytest.approx(100 * result.reverse_charge_pc / result.forward_charge_pc)


def test_early_release_gives_no_reverse_charge():
    result = solved(release_ns=-1.0)
    assert result.reverse_charge_pc == 0.0
    assert result.reverse_charge_pct == 0.0
    assert result.losses_mw["reverse"] == 0.0
    assert result.forward_charge_pc > 0


def test_slope_is_that_of_the_coil_current():
    # A current of 2.8 mA amplitude as a sine would fall at 0.24 mA/ns, and the triangular one about three times that
    result = solved()
    assert 0.4 < result.slope_ma_per_ns < 1.5


@pytest.mark.parametrize("case", ["typical", "ideal"])
def test_losses_add_up_to_input_less_output(case):
    result = solved(case)
    total = result.pin_mw - result.pout_mw
    assert set(result.losses_mw) == set(floe_model.LOSS_NAMES)
    assert sum(result.losses_mw.values()) == pytest.approx(total, rel=1e-9, abs=1e-12)
    assert abs(result.losses_mw["other"]) < 0.01 * max(total, 0.01 * result.pin_mw)
    for name in ("conduction", "reverse", "gate_drive", "bias", "edge"):
        assert result.losses_mw[name] >= 0.0


def test_bias_loss_is_bias_current_times_vout():
    result = solved()
    assert result.bias_ua > 0
    assert result.losses_mw["bias"] == pytest.approx(1e-3 * result.bias_ua * result.vout_v, rel=0.005)


def test_gate_drive_loss_is_charge_times_frequency_times_vout():
    result = solved(gate_charge_pc=5.0)
    expected_mw = 2 * 5.0e-12 * floe_model.FREQUENCY_HZ * result.vout_v * 1e3
    assert result.losses_mw["gate_drive"] == pytest.approx(expected_mw, rel=0.005)


@pytest.mark.parametrize("first, second", [(2.0, 5.0), (5.0, 2.0)])
def test_pce_falls_with_gate_charge(first, second):
    results = {charge: solved(gate_charge_pc=charge) for charge in (first, second)}
    low, high = min(first, second), max(first, second)
    assert results[high].pce_pct < results[low].pce_pct
    assert results[high].losses_mw["gate_drive"] > results[low].losses_mw["gate_drive"]


def test_without_bias_or_gate_charge_those_losses_are_zero():
    result = solved("ideal")
    assert result.losses_mw["bias"] == 0.0
    assert result.losses_mw["gate_drive"] == 0.0


# Blocks file

def test_blocks_round_trip(tmp_path):
    blocks = typical()
    path = tmp_path / "blocks.json"
    floe_model.save_blocks(blocks, path)
    assert floe_model.load_blocks(path) == blocks


def drop_field(data):
    del data["gate_charge_pc"]


def short_table(data):
    data["switch_p_ohm"] = data["switch_p_ohm"][:-1]


def short_bias_row(data):
    data["bias_ua"][2] = data["bias_ua"][2][:-1]


def missing_bias_row(data):
    data["bias_ua"] = data["bias_ua"][:-1]


def not_a_number(data):
    data["release_ns"][3] = math.nan


def infinite(data):
    data["input_pf"] = math.inf


def negative_resistance(data):
    data["pair_n_ohm"][0] = -10.0


def zero_resistance(data):
    data["switch_n_ohm"][4] = 0.0


def text_value(data):
    data["turnon_ns"][1] = "fast"


def pair_rising(data):
    data["pair_p_ohm"] = list(reversed(data["pair_p_ohm"]))


def supply_grid_falling(data):
    data["vdd_v"] = list(reversed(data["vdd_v"]))


def negative_bias(data):
    data["bias_ua"][0][0] = -1.0


def negative_gate_charge(data):
    data["gate_charge_pc"][0] = -3.0


def delay_beyond_quarter_period(data):
    data["release_ns"][0] = 40.0


def unknown_field(data):
    data["switch_p_ohms"] = data["switch_p_ohm"]


BAD_FILES = [drop_field, short_table, short_bias_row, missing_bias_row, not_a_number, infinite,
             negative_resistance, zero_resistance, text_value, pair_rising, supply_grid_falling,
             negative_bias, negative_gate_charge, delay_beyond_quarter_period, unknown_field]


def write_bad(tmp_path, damage):
    data = json.loads((CASES / "blocks_typical.json").read_text())
    damage(data)
    path = tmp_path / f"{damage.__name__}.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("damage", BAD_FILES, ids=lambda damage: damage.__name__)
def test_load_blocks_rejects_a_bad_file(tmp_path, damage):
    with pytest.raises(ValueError):
        floe_model.load_blocks(write_bad(tmp_path, damage))


def test_load_blocks_rejects_garbled_and_missing_files(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "blocks_typical.json").read_text()[:200])
    with pytest.raises(ValueError):
        floe_model.load_blocks(garbled)
    with pytest.raises(ValueError):
        floe_model.load_blocks(tmp_path / "absent.json")
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2, 3]")
    with pytest.raises(ValueError):
        floe_model.load_blocks(listed)


def test_save_blocks_refuses_bad_figures(tmp_path):
    blocks = with_tables(typical(), switch_p_ohm=[-1.0] * 8)
    with pytest.raises(ValueError):
        floe_model.save_blocks(blocks, tmp_path / "blocks.json")
    assert not (tmp_path / "blocks.json").exists()


# Command line

@pytest.mark.parametrize("damage", [not_a_number, short_table, negative_resistance, drop_field],
                         ids=lambda damage: damage.__name__)
def test_command_line_fails_on_a_bad_file(tmp_path, damage):
    completed = run_command(write_bad(tmp_path, damage))
    assert completed.returncode != 0
    assert "model_pce_pct" not in completed.stdout
    assert "error" in completed.stderr


def test_command_line_fails_on_a_missing_file(tmp_path):
    completed = run_command(tmp_path / "absent.json")
    assert completed.returncode != 0
    assert not figures(completed.stdout)


def test_command_line_fails_when_the_search_cannot_converge(monkeypatch, capsys):
    monkeypatch.setattr(floe_model, "AMPLITUDE_TOLERANCE", 0.0)
    assert floe_model.main([str(CASES / "blocks_ideal.json"), "--vpeak", "2.0"]) != 0
    assert "model_pce_pct" not in capsys.readouterr().out


def test_command_line_prints_the_figures():
    completed = run_command(CASES / "blocks_typical.json", "--vpeak", "2.0")
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    result = solved()
    assert printed["model_pce_pct"] == pytest.approx(result.pce_pct, rel=1e-4)
    assert printed["model_vout_ratio"] == pytest.approx(result.vout_ratio, rel=1e-4)
    for name in floe_model.LOSS_NAMES:
        assert f"model_loss_{name}_mw" in printed
    assert {"model_reverse_charge_pct", "model_vout_v", "model_release_ns", "model_slope_ma_per_ns"} <= set(printed)


def test_result_has_the_interface_fields():
    names = set(asdict(solved()))
    assert {"vpeak_v", "emf_v", "vout_v", "vout_ratio", "pce_pct", "pin_mw", "pout_mw", "losses_mw",
            "reverse_charge_pct", "release_ns", "slope_ma_per_ns"} <= names
