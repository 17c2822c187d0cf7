#!/usr/bin/env python3
# floe-bridge PCE model

import argparse
import bisect
import json
import math
import sys
import time
from dataclasses import asdict, dataclass, field

import numpy as np

FREQUENCY_HZ = 13.56e6
PERIOD_S = 1.0 / FREQUENCY_HZ
STEPS_PER_PERIOD = 2950
STEP_S = PERIOD_S / STEPS_PER_PERIOD
STEPS_PER_HALF = STEPS_PER_PERIOD // 2
UPDATES_PER_PERIOD = 50
WINDOW_PERIODS = 5
START_RATIO = 0.93
AMPLITUDE_TOLERANCE = 0.005
DRIFT_TOLERANCE = 0.0005
CURVE_AMPLITUDES = (1.6, 1.8, 2.0, 2.2, 2.4, 2.6)
LOSS_NAMES = ("conduction", "reverse", "gate_drive", "bias", "edge", "other")
TABLE_FIELDS = ("switch_p_ohm", "switch_n_ohm", "pair_p_ohm", "pair_n_ohm",
                "release_ns", "turnon_ns", "gate_charge_pc")


class ConvergenceError(RuntimeError):
    pass


@dataclass
class Blocks:
    corner: str
    vdd_v: list[float]
    switch_p_ohm: list[float]
    switch_n_ohm: list[float]
    pair_p_ohm: list[float]
    pair_n_ohm: list[float]
    release_ns: list[float]            # switch-current zero to gate at mid-rail
    turnon_ns: list[float]             # IN through VOUT to gate at mid-rail, negative for a lead
    bias_vin_v: list[float]            # IN as a fraction of VDD
    bias_ua: list[list[float]]         # one comparator's VSSA current, [vdd][vin]
    gate_charge_pc: list[float]        # one half, on and off once
    input_pf: float                    # each input to VSSP
    source: dict[str, str]             # field to deck and corner


@dataclass
class Tank:
    inductance_h: float = 1.5e-6
    resistance_ohm: float = 6.39
    capacitance_f: float = 91.8e-12


@dataclass
class Load:
    resistance_ohm: float = 1e3
    capacitance_f: float = 1e-9


@dataclass
class Result:
    vpeak_v: float
    emf_v: float
    vout_v: float
    vout_ratio: float
    pce_pct: float
    pin_mw: float
    pout_mw: float
    losses_mw: dict[str, float]
    reverse_charge_pct: float
    release_ns: float
    slope_ma_per_ns: float
    bias_ua: float
    forward_charge_pc: float
    reverse_charge_pc: float


# Blocks file

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


def _numbers(value, name, length=None):
    if not isinstance(value, list):
        raise ValueError(f"{name} is not a list")
    if length is not None and len(value) != length:
        raise ValueError(f"{name} has {len(value)} values where the supply grid has {length}")
    return [_number(item, f"{name}[{index}]") for index, item in enumerate(value)]


def _ascending(values, name):
    if len(values) < 2:
        raise ValueError(f"{name} needs at least two points")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"{name} does not rise strictly")


def _check_physical(blocks):
    if any(value <= 0 for value in blocks.vdd_v):
        raise ValueError("vdd_v holds a supply at or below 0 V")
    for name in ("switch_p_ohm", "switch_n_ohm", "pair_p_ohm", "pair_n_ohm"):
        if any(value <= 0 for value in getattr(blocks, name)):
            raise ValueError(f"{name} holds a resistance at or below 0 ohm")

    # Check the pair thresholds
    for name in ("pair_p_ohm", "pair_n_ohm"):
        table = getattr(blocks, name)
        if any(later >= earlier for earlier, later in zip(table, table[1:])):
            raise ValueError(f"{name} does not fall with its gate voltage")
        threshold = Conductance(blocks.vdd_v, table).threshold_v
        if not 0 <= threshold < blocks.vdd_v[0]:
            raise ValueError(f"{name} gives a threshold of {threshold:.3f} V, outside 0 to {blocks.vdd_v[0]} V")

    quarter_ns = 0.25 * PERIOD_S * 1e9
    for name in ("release_ns", "turnon_ns"):
        if any(abs(value) >= quarter_ns for value in getattr(blocks, name)):
            raise ValueError(f"{name} holds a delay beyond a quarter period ({quarter_ns:.1f} ns)")
    if any(value < 0 for value in blocks.gate_charge_pc):
        raise ValueError("gate_charge_pc holds a negative charge")
    if blocks.bias_vin_v[0] < 0:
        raise ValueError("bias_vin_v starts below 0")
    if any(value < 0 for row in blocks.bias_ua for value in row):
        raise ValueError("bias_ua holds a negative current")
    if not blocks.input_pf > 0:
        raise ValueError("input_pf must be positive")


def blocks_from_dict(data):
    if not isinstance(data, dict):
        raise ValueError("the blocks file does not hold an object")
    names = list(Blocks.__dataclass_fields__)
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"missing field(s): {', '.join(missing)}")
    unknown = sorted(set(data) - set(names))
    if unknown:
        raise ValueError(f"unknown field(s): {', '.join(unknown)}")

    # Read the grids
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ValueError("corner is not a name")
    vdd = _numbers(data["vdd_v"], "vdd_v")
    _ascending(vdd, "vdd_v")
    vin = _numbers(data["bias_vin_v"], "bias_vin_v")
    _ascending(vin, "bias_vin_v")

    # Read the tables on the supply grid
    tables = {name: _numbers(data[name], name, len(vdd)) for name in TABLE_FIELDS}
    rows = data["bias_ua"]
    if not isinstance(rows, list) or len(rows) != len(vdd):
        raise ValueError(f"bias_ua needs {len(vdd)} rows, one for each supply")
    bias = []
    for index, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(vin):
            raise ValueError(f"bias_ua[{index}] needs {len(vin)} values, one for each input voltage")
        bias.append([_number(item, f"bias_ua[{index}][{column}]") for column, item in enumerate(row)])
    source = data["source"]
    if not isinstance(source, dict) or not all(isinstance(key, str) and isinstance(value, str)
                                               for key, value in source.items()):
        raise ValueError("source must map field names to deck names")

    blocks = Blocks(corner=data["corner"], vdd_v=vdd, bias_vin_v=vin, bias_ua=bias,
                    input_pf=_number(data["input_pf"], "input_pf"), source=dict(source), **tables)
    _check_physical(blocks)
    return blocks


def load_blocks(path):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    try:
        return blocks_from_dict(data)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def save_blocks(blocks, path):
    blocks_from_dict(asdict(blocks))
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(asdict(blocks), handle, indent=2)
        handle.write("\n")


# Device equations

def interpolate(grid, values, x):
    """Linear in the table, held at its ends."""
    if x <= grid[0]:
        return values[0]
    if x >= grid[-1]:
        return values[-1]
    index = bisect.bisect_right(grid, x)
    fraction = (x - grid[index - 1]) / (grid[index] - grid[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


class Conductance:
    """nMOS pair device in triode, its conductance linear in the overdrive beyond the table.

    Below the table the conductance falls to zero at the threshold that the first two points give.
    A device measured near saturation (a narrow one at the rectifier's current) extrapolates below 0 V,
    and its conductance then falls to zero at 0 V of drive instead.
    """

    def __init__(self, gate_v, resistance_ohm):
        self.gate_v = list(gate_v)
        self.siemens = [1.0 / value for value in resistance_ohm]
        low_slope = (self.siemens[1] - self.siemens[0]) / (self.gate_v[1] - self.gate_v[0])
        self.threshold_v = max(0.0, self.gate_v[0] - self.siemens[0] / low_slope)
        self.low_slope = self.siemens[0] / (self.gate_v[0] - self.threshold_v)
        self.high_slope = (self.siemens[-1] - self.siemens[-2]) / (self.gate_v[-1] - self.gate_v[-2])

    def at(self, gate_v, drain_v):
        # The lower of drain and VSSP acts as the source.
        drive = gate_v - min(drain_v, 0.0)
        if drive <= self.threshold_v:
            return 0.0
        if drive <= self.gate_v[0]:
            return self.low_slope * (drive - self.threshold_v)
        if drive >= self.gate_v[-1]:
            return self.siemens[-1] + self.high_slope * (drive - self.gate_v[-1])
        return interpolate(self.gate_v, self.siemens, drive)


@dataclass
class Operating:
    """Block figures at the present VDD = VOUT."""

    switch_p_s: float
    switch_n_s: float
    release_s: float
    turnon_s: float
    gate_current_a: float
    bias_row_a: list[float]


def operating_point(blocks, vout_v):
    vdd = np.asarray(blocks.vdd_v)
    bias = np.asarray(blocks.bias_ua) * 1e-6

    def at(table):
        return float(np.interp(vout_v, vdd, table))

    return Operating(
        switch_p_s=1.0 / at(blocks.switch_p_ohm),
        switch_n_s=1.0 / at(blocks.switch_n_ohm),
        release_s=at(blocks.release_ns) * 1e-9,
        turnon_s=at(blocks.turnon_ns) * 1e-9,
        gate_current_a=at(blocks.gate_charge_pc) * 1e-12 * FREQUENCY_HZ,
        bias_row_a=[float(np.interp(vout_v, vdd, bias[:, column])) for column in range(bias.shape[1])],
    )


def bias_current(blocks, operating, input_v, vout_v):
    return interpolate(blocks.bias_vin_v, operating.bias_row_a, input_v / max(vout_v, 1e-3))


# Comparator and switch states

ARMED, ON, RELEASING, RELEASED = "armed", "on", "releasing", "released"


class Comparator:
    """Turns its switch on as IN rises through VOUT and off a delay after the switch current's zero.

    The switch current has the sign of IN - VOUT while the switch is on, so both events are found on that
    margin. A negative delay is a lead, taken from the present slope, as the speed-up capacitor gives it.
    """

    def __init__(self):
        self.state = ARMED
        self.event_s = math.inf
        self.conducted = False
        self.released = False
        self.zero_slope = 0.0

    def step_on_fraction(self, start_s):
        """Part of the coming step in which the switch conducts, and the phase its current counts in."""
        end_s = start_s + STEP_S
        self.released = False
        if self.state == ARMED:
            if self.event_s < end_s:
                self.state = ON
                return (end_s - max(self.event_s, start_s)) / STEP_S, ON
            return 0.0, ARMED
        if self.state == ON:
            return 1.0, ON
        if self.state == RELEASING:
            if self.event_s < end_s:
                self.state = RELEASED
                self.released = True
                return (max(self.event_s, start_s) - start_s) / STEP_S, RELEASING
            return 1.0, RELEASING
        return 0.0, RELEASED

    def observe(self, time_s, margin_v, last_margin_v, coil_slope, operating):
        """Update after a step from IN - VOUT now and one step before."""
        rising = margin_v > last_margin_v
        if self.state == ARMED and self.event_s == math.inf:
            if last_margin_v < 0 <= margin_v:
                crossing_s = time_s - STEP_S * margin_v / (margin_v - last_margin_v)
                self.event_s = crossing_s + operating.turnon_s
            elif operating.turnon_s < 0 and rising:
                crossing_s = time_s - STEP_S * margin_v / (margin_v - last_margin_v)
                if crossing_s + operating.turnon_s < time_s + STEP_S:
                    self.event_s = crossing_s + operating.turnon_s

        elif self.state == ON:
            if margin_v > 0:
                self.conducted = True

            # Drop a leading turn-on that the input turns away from before it reaches VOUT
            if not self.conducted:
                if margin_v < last_margin_v:
                    self._schedule_release(time_s, None, operating)
                return
            if last_margin_v > 0 >= margin_v:
                zero_s = time_s - STEP_S * margin_v / (margin_v - last_margin_v)
                self._schedule_release(zero_s, coil_slope, operating)
            elif operating.release_s < 0 and 0 < margin_v < last_margin_v:
                zero_s = time_s + STEP_S * margin_v / (last_margin_v - margin_v)
                if zero_s + operating.release_s < time_s + STEP_S:
                    self._schedule_release(zero_s, coil_slope, operating)

        elif self.state == RELEASED and margin_v < 0:
            self.state = ARMED
            self.event_s = math.inf
            self.conducted = False

    def _schedule_release(self, zero_s, coil_slope, operating):
        self.state = RELEASING
        if coil_slope is None:
            self.event_s = zero_s
            self.zero_slope = None
        else:
            self.event_s = zero_s + operating.release_s
            self.zero_slope = abs(coil_slope)


# Circuit equations, with one loop current i through both tank halves (the EMF floats on 1 Gohm):
#   L di/dt    = e(t) - R i - vc - (vp - vn)
#   C dvc/dt   = i
#   Cin dvp/dt = i - gp (vp - vo) - gpp vp
#   Cin dvn/dt = -i - gn (vn - vo) - gpn vn
#   Co dvo/dt  = gp (vp - vo) + gn (vn - vo) - vo / RL - Isupply
# Each derivative is the BDF2 one, k (x - x_hat), so every step is a linear solve for the new state.

def implicit_step(history, k, emf_v, conductances, supply_a, tank, load, input_f):
    i_hat, vc_hat, vp_hat, vn_hat, vo_hat = history
    gp, gn, gpp, gpn = conductances
    ci = input_f * k
    co = load.capacitance_f * k
    gl = 1.0 / load.resistance_ohm

    # Reduce the input nodes
    ap = ci + gp + gpp
    an = ci + gn + gpn
    output_g = co + gl + gp * (ci + gpp) / ap + gn * (ci + gpn) / an
    vo0 = (co * vo_hat - supply_a + gp * ci * vp_hat / ap + gn * ci * vn_hat / an) / output_g
    vo1 = (gp / ap - gn / an) / output_g
    vp0 = (ci * vp_hat + gp * vo0) / ap
    vp1 = (1.0 + gp * vo1) / ap
    vn0 = (ci * vn_hat + gn * vo0) / an
    vn1 = (-1.0 + gn * vo1) / an

    # Solve the loop
    lk = tank.inductance_h * k
    loop_ohm = lk + tank.resistance_ohm + 1.0 / (tank.capacitance_f * k) + vp1 - vn1
    current = (emf_v + lk * i_hat - vc_hat - vp0 + vn0) / loop_ohm
    return (current,
            vc_hat + current / (tank.capacitance_f * k),
            vp0 + vp1 * current,
            vn0 + vn1 * current,
            vo0 + vo1 * current)


# Window figures

@dataclass
class Window:
    steps: int = 0
    input_j: float = 0.0
    output_j: float = 0.0
    losses_j: dict = field(default_factory=lambda: {name: 0.0 for name in LOSS_NAMES})
    bias_charge_c: float = 0.0
    vout_sum: float = 0.0
    vout_first: float = 0.0
    vout_last: float = 0.0
    half_peaks: list = field(default_factory=list)
    net_charge_c: float = 0.0
    reverse_charge_c: float = 0.0
    releases: int = 0
    slope_sum: float = 0.0

    @property
    def duration_s(self):
        return self.steps * STEP_S

    @property
    def vpeak_v(self):
        return sum(self.half_peaks) / len(self.half_peaks)

    @property
    def vout_v(self):
        return self.vout_sum / self.steps

    @property
    def drift(self):
        return abs(self.vout_last - self.vout_first) / self.vout_v


# Losses are booked where the power goes. The charge that flows back before a release is returned to
# the tank and comes through the switches again, so its cost shows mostly as conduction loss, and the
# reverse loss is only the switch's own dissipation while it carries that charge.

def switch_loss_name(switch_a, phase):
    """Reverse current after the zero is reverse loss, reverse current at a leading turn-on charges the input."""
    if switch_a >= 0:
        return "conduction"
    return "reverse" if phase == RELEASING else "edge"


def pair_loss_name(pair_a):
    """Return current from VSSP is conduction, current from the input down to VSSP is the edge swing."""
    return "edge" if pair_a > 0 else "conduction"


# Rectifier transient

class Rectifier:
    def __init__(self, blocks, tank, load, vout_v):
        self.blocks = blocks
        self.tank = tank
        self.load = load
        self.input_f = blocks.input_pf * 1e-12
        self.pair_p = Conductance(blocks.vdd_v, blocks.pair_p_ohm)
        self.pair_n = Conductance(blocks.vdd_v, blocks.pair_n_ohm)
        self.comparators = (Comparator(), Comparator())
        self.state = (0.0, 0.0, 0.0, 0.0, vout_v)
        self.previous = None
        self.step_count = 0
        self.operating = operating_point(blocks, vout_v)

    def run(self, emf_v, periods):
        """Integrate whole periods and return the figures of the last WINDOW_PERIODS."""
        total = periods * STEPS_PER_PERIOD
        window_start = total - WINDOW_PERIODS * STEPS_PER_PERIOD
        update_every = STEPS_PER_PERIOD // UPDATES_PER_PERIOD
        omega = 2.0 * math.pi * FREQUENCY_HZ
        comparators = self.comparators
        blocks = self.blocks
        operating = self.operating
        window = Window()
        losses = window.losses_j
        half_peak = 0.0

        for index in range(total):
            current, _, vp, vn, vo = self.state
            start_s = self.step_count * STEP_S

            # Follow VOUT with the block figures
            if self.step_count % update_every == 0:
                operating = operating_point(blocks, vo)

            # Set the switches and the supply for this step
            fraction_p, phase_p = comparators[0].step_on_fraction(start_s)
            fraction_n, phase_n = comparators[1].step_on_fraction(start_s)
            gp = operating.switch_p_s * fraction_p
            gn = operating.switch_n_s * fraction_n
            gpp = self.pair_p.at(vn, vp)
            gpn = self.pair_n.at(vp, vn)
            bias_a = bias_current(blocks, operating, vp, vo) + bias_current(blocks, operating, vn, vo)
            gate_a = 2.0 * operating.gate_current_a

            # Take the implicit step, backward Euler first and BDF2 after
            if self.previous is None:
                k, history = 1.0 / STEP_S, self.state
            else:
                k = 1.5 / STEP_S
                history = tuple((4.0 * now - before) / 3.0 for now, before in zip(self.state, self.previous))
            emf_now = emf_v * math.sin(omega * (start_s + STEP_S))
            new = implicit_step(history, k, emf_now, (gp, gn, gpp, gpn), bias_a + gate_a,
                                self.tank, self.load, self.input_f)
            self.previous, self.state = self.state, new
            self.step_count += 1
            new_current, _, new_vp, new_vn, new_vo = new

            # Update the comparators
            coil_slope = (new_current - current) / STEP_S
            comparators[0].observe(start_s + STEP_S, new_vp - new_vo, vp - vo, coil_slope, operating)
            comparators[1].observe(start_s + STEP_S, new_vn - new_vo, vn - vo, coil_slope, operating)
            if index < window_start:
                continue

            # Take the peak of each half period
            position = index - window_start
            if position == 0:
                window.vout_first = new_vo
            half_peak = max(half_peak, abs(new_vp - new_vn))
            if (position + 1) % STEPS_PER_HALF == 0:
                window.half_peaks.append(half_peak)
                half_peak = 0.0

            # Add up power and charge
            window.steps += 1
            window.vout_sum += new_vo
            window.vout_last = new_vo
            window.input_j += (new_vp - new_vn) * new_current * STEP_S
            window.output_j += new_vo * new_vo / self.load.resistance_ohm * STEP_S
            for siemens, margin, phase in ((gp, new_vp - new_vo, phase_p), (gn, new_vn - new_vo, phase_n)):
                switch_a = siemens * margin
                losses[switch_loss_name(switch_a, phase)] += switch_a * margin * STEP_S
                window.net_charge_c += switch_a * STEP_S
                if phase == RELEASING and switch_a < 0:
                    window.reverse_charge_c -= switch_a * STEP_S
            for siemens, voltage in ((gpp, new_vp), (gpn, new_vn)):
                losses[pair_loss_name(voltage)] += siemens * voltage * voltage * STEP_S
            losses["bias"] += bias_a * new_vo * STEP_S
            losses["gate_drive"] += gate_a * new_vo * STEP_S
            window.bias_charge_c += bias_a * STEP_S

            # Count the releases
            for comparator in comparators:
                if comparator.released and comparator.zero_slope is not None:
                    window.releases += 1
                    window.slope_sum += comparator.zero_slope

        self.operating = operating
        return window


# Amplitude search

def result_from_window(blocks, window, emf_v):
    duration = window.duration_s
    pin = window.input_j / duration
    pout = window.output_j / duration
    losses = {name: window.losses_j[name] / duration for name in LOSS_NAMES}
    losses["other"] = pin - pout - sum(losses[name] for name in LOSS_NAMES if name != "other")
    if window.releases == 0:
        raise ConvergenceError("no switch released in the measured window")
    forward = window.net_charge_c + window.reverse_charge_c
    if not forward > 0:
        raise ConvergenceError("no forward charge in the measured window")
    vout = window.vout_v
    return Result(
        vpeak_v=window.vpeak_v,
        emf_v=emf_v,
        vout_v=vout,
        vout_ratio=vout / window.vpeak_v,
        pce_pct=100.0 * pout / pin,
        pin_mw=1e3 * pin,
        pout_mw=1e3 * pout,
        losses_mw={name: 1e3 * value for name, value in losses.items()},
        reverse_charge_pct=100.0 * window.reverse_charge_c / forward,
        release_ns=float(np.interp(vout, blocks.vdd_v, blocks.release_ns)),
        slope_ma_per_ns=1e-6 * window.slope_sum / window.releases,
        bias_ua=1e6 * window.bias_charge_c / duration,
        forward_charge_pc=1e12 * forward / window.releases,
        reverse_charge_pc=1e12 * window.reverse_charge_c / window.releases,
    )


def solve(blocks, vpeak_v, tank=Tank(), load=Load(), search_periods=20, settle_periods=40,
          passes=12, progress=None):
    """Search the EMF for the target Vpeak, settle the output and measure the last periods."""
    if not vpeak_v > 0:
        raise ValueError("the amplitude must be positive")
    if min(search_periods, settle_periods) < WINDOW_PERIODS:
        raise ValueError(f"every pass needs at least the {WINDOW_PERIODS} measured periods")
    rectifier = Rectifier(blocks, tank, load, START_RATIO * vpeak_v)
    emf = 4.0 / math.pi * START_RATIO * vpeak_v
    last = None

    # Let the first pass settle too, because the tank starts at rest
    periods = search_periods + settle_periods
    for attempt in range(passes):
        window = rectifier.run(emf, periods)
        amplitude = window.vpeak_v
        if progress:
            progress(f"pass {attempt}: EMF {emf:.4f} V, {periods} periods, Vpeak {amplitude:.4f} V, "
                     f"VOUT {window.vout_v:.4f} V, drift {100 * window.drift:.3f} %")

        # Settle at an EMF that hits the target, then measure
        if abs(amplitude / vpeak_v - 1.0) < AMPLITUDE_TOLERANCE:
            if periods >= settle_periods and window.drift < DRIFT_TOLERANCE:
                return result_from_window(blocks, window, emf)
            periods = settle_periods
            continue

        # Step the EMF, secant once two passes exist, bounded to 30 %
        step = emf * (vpeak_v / amplitude - 1.0)
        if last is not None and (amplitude - last[1]) * (emf - last[0]) > 0:
            step = (vpeak_v - amplitude) * (emf - last[0]) / (amplitude - last[1])
        step = max(-0.3 * emf, min(0.3 * emf, step))
        last = (emf, amplitude)
        emf += step
        periods = search_periods

    raise ConvergenceError(f"Vpeak did not settle within {100 * AMPLITUDE_TOLERANCE} % of {vpeak_v} V "
                           f"in {passes} passes")


def curve(blocks, amplitudes=CURVE_AMPLITUDES, **options):
    return [solve(blocks, amplitude, **options) for amplitude in amplitudes]


# Command line

def print_figures(result):
    figures = {
        "model_vpeak_v": result.vpeak_v,
        "model_emf_v": result.emf_v,
        "model_vout_v": result.vout_v,
        "model_vout_ratio": result.vout_ratio,
        "model_pce_pct": result.pce_pct,
        "model_pin_mw": result.pin_mw,
        "model_pout_mw": result.pout_mw,
    }
    figures.update({f"model_loss_{name}_mw": value for name, value in result.losses_mw.items()})
    figures.update({
        "model_reverse_charge_pct": result.reverse_charge_pct,
        "model_forward_charge_pc": result.forward_charge_pc,
        "model_reverse_charge_pc": result.reverse_charge_pc,
        "model_release_ns": result.release_ns,
        "model_slope_ma_per_ns": result.slope_ma_per_ns,
        "model_bias_ua": result.bias_ua,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def print_curve(results):
    heading = ["Vpeak V", "PCE %", "VOUT/Vpeak"] + [f"{name} %" for name in LOSS_NAMES]
    print("loss shares are percent of pin - pout")
    print("  ".join(f"{title:>11}" for title in heading))
    for result in results:
        total = result.pin_mw - result.pout_mw
        row = [result.vpeak_v, result.pce_pct, result.vout_ratio]
        row += [100.0 * result.losses_mw[name] / total for name in LOSS_NAMES]
        print("  ".join(f"{value:11.3f}" for value in row))


def main(argv=None):
    parser = argparse.ArgumentParser(description="floe-bridge PCE model")
    parser.add_argument("blocks", help="block figures (JSON)")
    parser.add_argument("--vpeak", type=float, default=2.0, help="differential amplitude, V")
    parser.add_argument("--curve", action="store_true", help="also print PCE against amplitude")
    arguments = parser.parse_args(argv)

    def note(message):
        print(f"floe_model: {message}", file=sys.stderr, flush=True)

    try:
        blocks = load_blocks(arguments.blocks)
        note(f"solving {arguments.vpeak} V peak at {blocks.corner}")
        started = time.process_time()
        result = solve(blocks, arguments.vpeak, progress=note)
        note(f"solved in {time.process_time() - started:.1f} CPU s")
        print_figures(result)
        if arguments.curve:
            results = []
            for amplitude in CURVE_AMPLITUDES:
                if amplitude == arguments.vpeak:
                    results.append(result)
                    continue
                note(f"solving {amplitude} V peak")
                started = time.process_time()
                results.append(solve(blocks, amplitude, progress=note))
                note(f"solved in {time.process_time() - started:.1f} CPU s")
            print_curve(results)
    except ValueError as error:
        note(f"error: {error}")
        return 1
    except ConvergenceError as error:
        note(f"error: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
