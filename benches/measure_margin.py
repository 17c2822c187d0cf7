#!/usr/bin/env python3
"""Start-up margin bench measurement."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_rectify import MeasureError, crossings, current_zero, format_value, read_waveform, window_mean  # noqa: E402

COLUMNS = ("time", "vin_p", "vin_n", "vout", "iswitch", "isupply", "gate_p", "gate_n", "iload")
FREQUENCY_HZ = 13.56e6
HOLD_PERIODS = 10
PERIODS = 5
RELEASE_FROM_V = 0.6
TOP_SHARE = 0.95
WINDOW_NS = (0.5, 3.0)


def note(message):
    print(f"measure_margin: {message}", file=sys.stderr)


def releases(t, gate, level, current, start, end, period):
    """Delays from each switch-current zero to the gate passing mid-rail, for releases in the window."""
    half = 0.5 * period
    found = crossings(t, gate - 0.5 * level, +1)
    delays = []
    for release in found[(found >= start) & (found < end)]:
        try:
            zero = current_zero(t, current, release, half, "")
        except MeasureError:
            continue
        delays.append((release - zero) * 1e9)
    return delays


def measure_levels(wave):
    t = wave["time"]
    period = 1 / FREQUENCY_HZ
    hold = HOLD_PERIODS * period
    count = int(round(t[-1] / hold))
    if count < 4 or count % 2:
        raise MeasureError(f"the run holds {t[-1] / hold:.2f} levels, expected an even number of at least 4")
    vd = wave["vin_p"] - wave["vin_n"]
    net = wave["iswitch"] - wave["isupply"] - wave["iload"]

    # measure the last periods of every level
    rows = []
    for index in range(count):
        end = (index + 1) * hold
        start = end - PERIODS * period
        level = window_mean(t, wave["vout"], start, end)
        margin = window_mean(t, net, start, end) * 1e6
        delays = []
        for gate, conducting in ((wave["gate_p"], vd > 0), (wave["gate_n"], vd < 0)):
            current = np.where(conducting, wave["iswitch"], 0.0)
            delays += releases(t, gate, level, current, start, end, period)
        direction = "up" if index < count // 2 else "down"
        rows.append({"direction": direction, "level": level, "margin": margin, "delays": delays})
    return rows


def summarize(rows):
    # judge the levels below the settled output, where the margin is zero by definition
    top = max(row["level"] for row in rows)
    judged = [row for row in rows if row["level"] < TOP_SHARE * top]
    if not judged:
        raise MeasureError("no level lies below the settled output")
    worst = min(judged, key=lambda row: row["margin"])
    figures = {
        "margin_ua": worst["margin"],
        "margin_level_v": worst["level"],
        "margin_up_ua": min(row["margin"] for row in judged if row["direction"] == "up"),
        "margin_down_ua": min(row["margin"] for row in judged if row["direction"] == "down"),
    }

    # take the latest release at the low levels
    low = [max(row["delays"]) for row in rows if row["level"] >= RELEASE_FROM_V and row["delays"]]
    if low:
        figures["release_low_ns"] = max(low)

    # find the lowest level above which every release lies in its window
    takeover = None
    for row in sorted(rows, key=lambda row: -row["level"]):
        if not row["delays"] or not all(WINDOW_NS[0] <= delay <= WINDOW_NS[1] for delay in row["delays"]):
            break
        takeover = row["level"]
    if takeover is not None:
        figures["takeover_v"] = takeover
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the start-up margin bench waveform file.")
    parser.add_argument("file", nargs="?", default="margin.dat", help="wrdata file (default margin.dat)")
    args = parser.parse_args(argv)
    try:
        wave = read_waveform(args.file, COLUMNS)
        note(f"read {wave['time'].size} points from {args.file}")
        rows = measure_levels(wave)
        figures = summarize(rows)
    except MeasureError as error:
        print(f"measure_margin: error: {error}", file=sys.stderr)
        return 1

    # list every level, then the figures
    for row in rows:
        delays = " ".join(f"{delay:.2f}" for delay in sorted(row["delays"])) or "none"
        note(f"{row['direction']:4s} {row['level']:.3f} V: margin {row['margin']:9.1f} uA, releases {delays} ns")
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
