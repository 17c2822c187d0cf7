# Sizing table reader

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "tables"
sys.path.insert(0, str(REPO / "design"))

from common import TABLES, SizingError, Table, Tables  # noqa: E402


def test_reads_both_rows():
    table = Table("switch_case.csv", CASES)
    assert table.condition == "corner tt, 27 C, two rows with unequal values"
    assert table.select(device="nmos")["ron_ohm_um"][0] == 1500.0
    assert table.select(device="pmos")["ron_ohm_um"][0] == 4200.0
    assert table.select(l_um=0.5)["device"][0] == "pmos"


def test_no_matching_row_fails():
    with pytest.raises(SizingError, match="no row"):
        Table("switch_case.csv", CASES).select(device="absent")


def test_garbled_header_fails():
    with pytest.raises(SizingError, match="generated header"):
        Table("garbled_header.csv", CASES)


def test_short_row_fails():
    with pytest.raises(SizingError, match="wrong length"):
        Table("short_row.csv", CASES)


def test_missing_table_fails():
    with pytest.raises(SizingError, match="missing table"):
        Table("absent.csv", CASES)


def test_committed_tables_read():
    names = sorted(path.name for path in TABLES.glob("*.csv"))
    print(f"reading {len(names)} tables from {TABLES.relative_to(REPO)}")
    assert names, "design/tables holds no tables"
    tables = Tables()
    for name in names:
        assert tables(name).columns, f"{name} has no columns"
    assert tables.switch("pmos", "tt27", 1.8, "ron_ohm_um") > tables.switch("pmos", "tt27", 2.4, "ron_ohm_um")
