"""Finger merge tests."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5:
            found[words[0]] = (words[1:6], dict(word.split("=", 1) for word in words[6:]))
    return found


def merged_case():
    text, before, after = merge_fingers.merge_netlist(CASE.read_text())
    return devices(text), before, after, text


# Known answer
def test_parallel_fingers_sum_width_and_areas():
    found, before, after, _ = merged_case()
    assert (before, after) == (5, 3)
    nets, parameters = found["X1"]
    assert nets == ["INP", "gate_p", "VOUT", "well_p", "sg13_hv_pmos"]
    assert parameters["w"] == "30u"
    assert parameters["ng"] == "3"

    # The third finger has its drain on INP, so its source area joins the drain side
    assert float(parameters["ad"].rstrip("p")) == pytest.approx(1.9 + 1.9 + 2.5)
    assert float(parameters["as"].rstrip("p")) == pytest.approx(1.9 + 1.9 + 1.0)
    assert float(parameters["pd"].rstrip("u")) == pytest.approx(10.38 * 2 + 12.0)


def test_different_gate_or_length_stays_apart():
    found, _, _, _ = merged_case()
    assert found["X4"][1]["w"] == "10u" and found["X4"][1]["ng"] == "1"
    assert found["X5"][1]["w"] == "10u" and found["X5"][1]["l"] == "0.6u"


def test_other_elements_kept_in_order():
    _, _, _, text = merged_case()
    lines = [line for line in text.splitlines() if line.strip()]
    assert lines[0].startswith("*")
    assert "Cw0 INP VOUT 3.2e-14" in lines
    assert "X9 tap VSSA VSSP rhigh l=5.95u w=1u b=0" in lines
    assert lines[-1] == ".ends floe_core"


# Broken input
@pytest.mark.parametrize("text, reason", [
    ("", "no transistor"),
    ("X1 a b c d sg13_hv_pmos w=10u l=0.5u\n", "no subcircuit"),
    (".subckt t a b c d\nX1 a b c d sg13_hv_pmos w=ten l=0.5u\n.ends\n", "cannot read"),
    (".subckt t a b c d\nX1 a b c d sg13_hv_nmos l=0.5u\n.ends\n", "has no w"),
    (".subckt t a b c d\nX1 a b c d sg13_hv_nmos w=1u 0.5u\n.ends\n", "not a parameter"),
])
def test_garbled_netlist_fails(text, reason):
    with pytest.raises(merge_fingers.MergeError, match=reason):
        merge_fingers.merge_netlist(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not (tmp_path / "out.spice").exists()
