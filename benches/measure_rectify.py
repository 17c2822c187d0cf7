#!/usr/bin/env python3
"""Rectify bench measurement."""

import argparse
import os
import sys

import numpy as np

COLUMNS = ("time", "vin_p", "vin_n", "vout", "icoil", "iswitch", "gate_p", "gate_n", "issa", "iload")
PERIODS = 5
GATE_OFF = 0.9
SETTLED = 0.005


class MeasureError(Exception):
    pass


def note(message):
    print(f"measure_rectify: {message}", file=sys.stderr)


def read_waveform(path, columns=COLUMNS):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    # Split header and body
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in rows[0][1]]
    body = rows[1:]

    # Check the header
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column(s) {', '.join(repeated)} appear more than once")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")
    if len(body) < 2:
        raise MeasureError(f"{path} holds no waveform data")

    # Convert the body
    for number, fields in body:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
    try:
        data = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        for number, fields in body:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
        raise MeasureError(f"{path}: numbers cannot be parsed") from None
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}:{body[row][0]}: {names[column]} is {body[row][1][column]}")

    # Check the time axis
    time = data[:, names.index("time")]
    steps = np.diff(time)
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"{path}:{body[row][0]}: time goes backwards")
    if np.any(steps == 0):
        # Keep the last of repeated time points, because np.interp needs a strictly rising axis.
        keep = np.append(steps > 0, True)
        note(f"dropped {int(np.count_nonzero(~keep))} repeated time point(s)")
        data = data[keep]
    if data.shape[0] < 2:
        raise MeasureError(f"{path} holds no waveform data")

    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(t, x, direction=0):
    """Interpolated times where x changes sign; direction +1 rising, -1 falling, 0 both."""
    nonzero = np.flatnonzero(x != 0)
    if nonzero.size < 2:
        return np.empty(0)
    before, after = nonzero[:-1], nonzero[1:]
    change = np.sign(x[before]) != np.sign(x[after])
    before, after = before[change], after[change]

    # Interpolate adjacent samples, take the middle of a run of exact zeros
    span = t[after] - t[before]
    interpolated = t[before] + span * x[before] / (x[before] - x[after])
    zero_run = 0.5 * (t[before + 1] + t[after - 1])
    times = np.where(after == before + 1, interpolated, zero_run)

    if direction > 0:
        return times[x[after] > 0]
    if direction < 0:
        return times[x[after] < 0]
    return times


def clip_window(t, start, end, *signals):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    clipped = [
        np.concatenate(([np.interp(start, t, signal)], signal[inside], [np.interp(end, t, signal)]))
        for signal in signals
    ]
    return times, clipped


def integrate(t, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def window_mean(t, y, start, end):
    times, (values,) = clip_window(t, start, end, y)
    return integrate(times, values) / (end - start)


def current_zero(t, current, release, half, switch):
    """Time at which the conduction lobe before a release falls to zero."""
    lobe = np.flatnonzero((t >= release - half) & (t <= release))
    if lobe.size < 2:
        raise MeasureError(f"no samples of the {switch} switch current before the release at {release * 1e9:.3f} ns")

    # Anchor the search at the middle of the lobe's forward charge, which edge spikes barely move
    forward = np.maximum(current[lobe], 0.0)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (forward[1:] + forward[:-1]) * np.diff(t[lobe]))))
    if not charge[-1] > 0:
        raise MeasureError(f"the {switch} switch carries no forward current before the release at {release * 1e9:.3f} ns")
    middle = lobe[np.searchsorted(charge, 0.5 * charge[-1])]

    # Take the first sample at or below zero after it, so that a lobe cut off by its release counts too
    after = np.flatnonzero((t > t[middle]) & (t <= release + half) & (current <= 0))
    if not after.size:
        raise MeasureError(f"the {switch} switch current does not fall to zero around the release at {release * 1e9:.3f} ns")
    index = after[0]
    high, low = current[index - 1], current[index]
    return t[index - 1] + (t[index] - t[index - 1]) * high / (high - low)


def switch_off(t, gate, vout, release, half):
    """Time at which the gate, rising after a release, passes GATE_OFF of the output."""
    above = np.flatnonzero((t > release) & (t <= release + half) & (gate >= GATE_OFF * vout))
    return t[above[0]] if above.size else release + half


def reverse_charge(t, current, first, last):
    """Charge that flows back through a switch between two times, in coulombs."""
    if not last > first:
        return 0.0
    times, (values,) = clip_window(t, first, last, current)
    return -integrate(times, np.minimum(values, 0.0))


def release_timing(t, gate, vout, current, start, end, period, switch):
    """Signed delays in seconds from each switch-current zero to the release of that switch, and the reverse lobes."""
    half = 0.5 * period
    releases = crossings(t, gate - 0.5 * vout, +1)

    # Releases less than half a period apart are a double release.
    nearby = releases[(releases >= start - half) & (releases < end)]
    close = np.flatnonzero(np.diff(nearby) < half)
    if close.size:
        first = nearby[close[0]]
        raise MeasureError(
            f"double release of the {switch} switch at {first * 1e9:.3f} ns and {nearby[close[0] + 1] * 1e9:.3f} ns"
        )
    if not np.count_nonzero(nearby >= start):
        raise MeasureError(f"no release of the {switch} switch in the window")

    # Time each release from the zero that ends its own conduction lobe, so that neither the turn-on edge nor
    # a gate feedthrough glitch near the release is taken for the zero.
    delays, lobes = [], []
    for release in nearby:
        zero = current_zero(t, current, release, half, switch)
        lobes.append((zero, switch_off(t, gate, vout, release, half), release))
        if release >= start:
            delays.append(release - zero)
    return np.array(delays), lobes


def peak_amplitude(t, vd, bounds):
    """Mean over the window's half periods of the largest abs(Vd)."""
    peaks = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        inside = (t >= first) & (t <= last)
        if not inside.any():
            raise MeasureError(f"no samples between {first * 1e9:.3f} ns and {last * 1e9:.3f} ns")
        peaks += [np.max(vd[inside]), np.max(-vd[inside])]
    return float(np.mean(peaks))


def measure(wave):
    t = wave["time"]
    vd = wave["vin_p"] - wave["vin_n"]
    vout = wave["vout"]
    icoil = wave["icoil"]

    # Place the window on the last whole periods
    rising = crossings(t, vd, +1)
    if rising.size < PERIODS + 1:
        raise MeasureError(f"found {rising.size} rising zero crossings of Vd, at least {PERIODS + 1} are needed")
    bounds = rising[-PERIODS - 1:]
    start, end = bounds[0], bounds[-1]
    period = (end - start) / PERIODS
    note(f"window {start * 1e9:.3f} ns to {end * 1e9:.3f} ns, period {period * 1e9:.4f} ns")

    # Refuse a window in which the output still moves, since its charge would count as output power
    first_mean = window_mean(t, vout, bounds[0], bounds[1])
    last_mean = window_mean(t, vout, bounds[-2], bounds[-1])
    drift = (last_mean - first_mean) / last_mean
    if not abs(drift) <= SETTLED:
        raise MeasureError(f"output not settled: it moves {100 * drift:.3f} % over the window (at most {100 * SETTLED:g} %)")

    vpeak = peak_amplitude(t, vd, bounds)

    # Compute power and efficiency from the coil's and the load's own currents
    input_power = window_mean(t, vd * icoil, start, end)
    output_power = window_mean(t, vout * wave["iload"], start, end)
    if not input_power > 0:
        raise MeasureError(f"input power is {input_power:.6g} W, not positive")
    if not 0 < output_power <= input_power:
        raise MeasureError(f"output power {output_power:.6g} W against input power {input_power:.6g} W "
                           "gives an efficiency outside 0 to 100 %")

    # Time the releases and count gate edges
    # The window is taken half-open, so an edge that repeats on its boundary is counted once.
    # While Vd is positive only the P switch can conduct, while it is negative only the N switch.
    iswitch = wave["iswitch"]
    edges = 0
    delays, lobes = {}, []
    for switch, gate, conducting in (("p", wave["gate_p"], vd > 0), ("n", wave["gate_n"], vd < 0)):
        found = crossings(t, gate - 0.5 * vout, 0)
        edges += int(np.count_nonzero((found >= start) & (found < end)))
        current = np.where(conducting, iswitch, 0.0)
        release_delays, switch_lobes = release_timing(t, gate, vout, current, start, end, period, switch)
        delays[switch] = release_delays * 1e9
        lobes += [(current, lobe) for lobe in switch_lobes]
    every_delay = np.concatenate((delays["p"], delays["n"]))

    # Integrate reverse charge over each lobe from the current zero to the gate's rise past GATE_OFF
    reverse = sum(reverse_charge(t, current, zero, off) for current, (zero, off, release) in lobes
                  if start <= release < end)

    # Take forward charge as the net switch charge plus what flowed back, so that gate feedthrough cancels
    within = sum(reverse_charge(t, current, max(zero, start), min(off, end)) for current, (zero, off, _) in lobes)
    forward = window_mean(t, iswitch, start, end) * (end - start) + within
    if not forward > 0:
        raise MeasureError(f"forward charge is {forward:.6g} C, not positive")

    return {
        "vpeak_v": vpeak,
        "vout_ratio": float(window_mean(t, vout, start, end) / vpeak),
        "pce_pct": float(100.0 * output_power / input_power),
        "reverse_charge_pct": 100.0 * reverse / forward,
        "forward_charge_pc": forward / PERIODS * 1e12,
        "bias_ua": float(window_mean(t, wave["issa"], start, end) * 1e6),
        "gate_edges": edges,
        "turnoff_delay_ns": float(max(delays["p"].max(), delays["n"].max())),
        "turnoff_delay_p_ns": float(delays["p"].max()),
        "turnoff_delay_n_ns": float(delays["n"].max()),
        "release_min_ns": float(every_delay.min()),
        "release_max_ns": float(every_delay.max()),
        "window_start_ns": float(start * 1e9),
        "window_end_ns": float(end * 1e9),
    }


def check_target(vpeak, target, tolerance_pct):
    if not target > 0:
        raise MeasureError(f"target amplitude must be positive, got {target}")
    error_pct = 100.0 * abs(vpeak - target) / target
    if error_pct > tolerance_pct:
        raise MeasureError(
            f"amplitude {vpeak:.6g} V misses the target {target:.6g} V by {error_pct:.3f} % "
            f"(tolerance {tolerance_pct:g} %), so the amplitude search did not converge"
        )


def resolve_target(option):
    if option is not None:
        return option
    text = os.environ.get("SIGNOFF_VDD")
    if text is None or not text.strip():
        return None
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD holds '{text}', not a number") from None


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    text = f"{value:.6f}"
    return text.lstrip("-") if float(text) == 0 else text


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Measure the rectify bench waveform file.")
    parser.add_argument("file", nargs="?", default="rectify.dat", help="wrdata file (default rectify.dat)")
    parser.add_argument("--target-vpeak", type=float, help="expected input amplitude in volts (default SIGNOFF_VDD)")
    parser.add_argument("--tolerance-pct", type=float, default=0.5, help="allowed amplitude error in percent")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        target = resolve_target(args.target_vpeak)
        wave = read_waveform(args.file)
        note(f"read {wave['time'].size} points from {args.file}")
        figures = measure(wave)
        if target is not None:
            check_target(figures["vpeak_v"], target, args.tolerance_pct)
    except MeasureError as error:
        print(f"measure_rectify: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
