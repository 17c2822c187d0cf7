#!/usr/bin/env python3
"""EMF bench measurement."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure_rectify  # noqa: E402
from measure_rectify import MeasureError, crossings, peak_amplitude, read_waveform, window_mean  # noqa: E402

COLUMNS = ("time", "vin_p", "vin_n", "vout", "icoil", "iload", "gate_p", "gate_n")
# the rectifier's file also carries the supply detector's READY, which gives its mode; the reference has none
CIRCUIT_COLUMNS = {"rectifier": COLUMNS + ("ready",), "reference": COLUMNS}
CIRCUITS = ("rectifier", "reference")
PERIODS = 5
SETTLED = measure_rectify.SETTLED
# A period is passive when both gates stay within this share of VOUT of their opposite inputs on average.
# The comparator's own switching reads 0.12 to 0.20 of VOUT at the four corners, because its edges lead the inputs'.
PASSIVE_FRACTION = 0.05
ACTIVE, PASSIVE = "active", "passive"


def note(message):
    print(f"measure_emf: {message}", file=sys.stderr, flush=True)


def emf_label(emf):
    """Figure-name form of an EMF: 1.6 V is 1v6, 1.65 V is 1v65."""
    text = f"{emf:.1f}" if abs(emf - round(emf, 1)) < 1e-9 else f"{emf:g}"
    return text.replace(".", "v")


def place_window(t, vd):
    """Bounds of the last PERIODS whole periods, each starting at a rising zero crossing of Vd."""
    rising = crossings(t, vd, +1)
    if rising.size < PERIODS + 1:
        raise MeasureError(f"found {rising.size} rising zero crossings of Vd, at least {PERIODS + 1} are needed")
    return rising[-PERIODS - 1:]


def check_settled(t, vout, bounds):
    first = window_mean(t, vout, bounds[0], bounds[1])
    last = window_mean(t, vout, bounds[-2], bounds[-1])
    if not last > 0:
        raise MeasureError(f"mean VOUT of the last period is {last:.6g} V, not positive")
    drift = (last - first) / last
    if not abs(drift) <= SETTLED:
        raise MeasureError(f"output not settled: it moves {100 * drift:.3f} % over the window (at most {100 * SETTLED:g} %) "
                           f"about a mean of {window_mean(t, vout, bounds[0], bounds[-1]):.4f} V")
    return drift


def efficiency(t, vd, wave, start, end):
    input_power = window_mean(t, vd * wave["icoil"], start, end)
    output_power = window_mean(t, wave["vout"] * wave["iload"], start, end)
    if not input_power > 0:
        raise MeasureError(f"input power is {input_power:.6g} W, not positive")
    if not 0 < output_power <= input_power:
        raise MeasureError(f"output power {output_power:.6g} W against input power {input_power:.6g} W "
                           "gives an efficiency outside 0 to 100 %")
    return 100.0 * output_power / input_power


def gate_edges(t, gate, vout, start, end):
    """Mid-rail crossings of a gate in the half-open window."""
    found = crossings(t, gate - 0.5 * vout, 0)
    return int(np.count_nonzero((found >= start) & (found < end)))


def gate_deviation(t, wave, first, last):
    """Mean abs(gate - opposite input) of each gate over one period, as a share of the period's VOUT."""
    vout = window_mean(t, wave["vout"], first, last)
    return tuple(window_mean(t, np.abs(wave[gate] - wave[opposite]), first, last) / vout
                 for gate, opposite in (("gate_p", "vin_n"), ("gate_n", "vin_p")))


def modes(t, wave, bounds):
    """The mode the window ends in, its number of changes, and the largest gate deviation of the window.

    With a ready column the mode is active while ready is above VDD/2 (VDD is VOUT in the bench), and every
    crossing of VDD/2 in the window is a change. Without one, each period is passive when both gates follow
    their opposite inputs within PASSIVE_FRACTION of VOUT, and a change is a period whose mode differs from
    the one before.
    """
    start, end = bounds[0], bounds[-1]
    deviations = [gate_deviation(t, wave, first, last) for first, last in zip(bounds[:-1], bounds[1:])]
    largest = float(max(max(pair) for pair in deviations))
    if "ready" in wave:
        level = wave["ready"] - 0.5 * wave["vout"]
        found = crossings(t, level, 0)
        changes = int(np.count_nonzero((found >= start) & (found < end)))
        ending = ACTIVE if np.interp(end, t, level) > 0 else PASSIVE
        return ending, changes, largest
    period_modes = [PASSIVE if max(pair) < PASSIVE_FRACTION else ACTIVE for pair in deviations]
    changes = sum(1 for before, after in zip(period_modes[:-1], period_modes[1:]) if before != after)
    return period_modes[-1], changes, largest


def measure(wave):
    t = wave["time"]
    vd = wave["vin_p"] - wave["vin_n"]
    bounds = place_window(t, vd)
    start, end = bounds[0], bounds[-1]
    drift = check_settled(t, wave["vout"], bounds)
    mode, changes, deviation = modes(t, wave, bounds)
    return {
        "vout_v": window_mean(t, wave["vout"], start, end),
        "vpeak_v": peak_amplitude(t, vd, bounds),
        "pce_pct": efficiency(t, vd, wave, start, end),
        "gate_p_edges": gate_edges(t, wave["gate_p"], wave["vout"], start, end),
        "gate_n_edges": gate_edges(t, wave["gate_n"], wave["vout"], start, end),
        "mode": mode,
        "mode_changes": changes,
        "gate_deviation": deviation,
        "drift_pct": 100.0 * drift,
    }


def read_emf_list(path):
    try:
        words = path.read_text(encoding="ascii", errors="replace").split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not words:
        raise MeasureError(f"{path} lists no EMF")
    emfs = {}
    for word in words:
        try:
            emf = float(word)
        except ValueError:
            raise MeasureError(f"{path}: '{word}' is not an EMF") from None
        if not (math.isfinite(emf) and emf > 0):
            raise MeasureError(f"{path}: EMF {word} is not a positive amplitude")
        if emf_label(emf) in {emf_label(other) for other in emfs.values()}:
            raise MeasureError(f"{path}: EMF {word} is listed twice")
        emfs[word] = emf
    return emfs


def measure_pair(folder, word):
    """Figures of each circuit that could be measured at one EMF, and the errors of the others."""
    results, errors = {}, []
    for circuit in CIRCUITS:
        path = folder / f"emf_{word}_{circuit}.dat"
        try:
            results[circuit] = measure(read_waveform(path, CIRCUIT_COLUMNS[circuit]))
        except MeasureError as error:
            errors.append(f"EMF {word} V, {circuit}: {error}")

    # Refuse a reference that reads active, because it is wired passive and the deck must be wrong
    reference = results.get("reference")
    if reference and (reference["mode"] != PASSIVE or reference["mode_changes"]):
        errors.append(f"EMF {word} V, reference: its gates do not follow the opposite inputs "
                      f"(deviation {reference['gate_deviation']:.3f} of VOUT)")
        del results["reference"]
    return results, errors


def summarize(pairs):
    """Least VOUT ratio, rectifier over reference, with its EMF, and the rectifier's mode changes in all."""
    if not pairs:
        raise MeasureError("no EMF was measured")
    ratios = {emf: results["rectifier"]["vout_v"] / results["reference"]["vout_v"] for emf, results in pairs.items()}
    least = min(ratios, key=lambda emf: (ratios[emf], emf))
    return {
        "ratios": ratios,
        "vout_ratio_min": ratios[least],
        "vout_ratio_min_emf_v": least,
        "mode_changes": sum(results["rectifier"]["mode_changes"] for results in pairs.values()),
    }


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return measure_rectify.format_value(float(value))


def circuit_lines(label, circuit, figures):
    lines = [f"{circuit}_{label}_{name} = {format_value(figures[name])}"
             for name in ("vout_v", "vpeak_v", "pce_pct", "gate_p_edges", "gate_n_edges", "mode_changes")]
    return lines + [f"{circuit}_{label}_active = {int(figures['mode'] == ACTIVE)}"]


def summary_lines(summary):
    lines = [f"vout_ratio_{emf_label(emf)} = {format_value(ratio)}" for emf, ratio in sorted(summary["ratios"].items())]
    return lines + [f"vout_ratio_min = {format_value(summary['vout_ratio_min'])}",
                    f"vout_ratio_min_emf_v = {format_value(summary['vout_ratio_min_emf_v'])}",
                    f"mode_changes = {summary['mode_changes']}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the EMF bench's waveform files.")
    parser.add_argument("folder", nargs="?", default=".", type=Path, help="run folder (default .)")
    args = parser.parse_args(argv)

    try:
        emfs = read_emf_list(args.folder / "emf_list.txt")
    except MeasureError as error:
        print(f"measure_emf: error: {error}", file=sys.stderr)
        return 1

    # Print each circuit that was measured, and the summary only when every EMF gave both
    pairs, failed = {}, 0
    for word, emf in emfs.items():
        results, errors = measure_pair(args.folder, word)
        for circuit in CIRCUITS:
            if circuit in results:
                figures = results[circuit]
                note(f"EMF {word} V, {circuit}: VOUT {figures['vout_v']:.4f} V, {figures['mode']} "
                     f"(gate deviation {figures['gate_deviation']:.3f} of VOUT)")
                for line in circuit_lines(emf_label(emf), circuit, figures):
                    print(line)
        for error in errors:
            print(f"measure_emf: error: {error}", file=sys.stderr)
        if errors:
            failed += 1
        else:
            pairs[emf] = results
    if failed:
        print(f"measure_emf: error: {failed} of {len(emfs)} EMFs gave no figures for both circuits", file=sys.stderr)
        return 1

    for line in summary_lines(summarize(pairs)):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
