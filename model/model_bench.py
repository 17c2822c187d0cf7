#!/usr/bin/env python3
"""Model bench against the transistors."""

import importlib.util
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLIST = ROOT / "netlist"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# the grid starts where the benches' output (0.93 of the grid value) lies above the supply-ready level's
# rising value at tt (1.59 V), because below it the core runs in its low-supply mode and the driver leaves the
# switch gate to the pass gate, so the switch and release benches have no edge to time
VDD_GRID = (1.8, 2.0, 2.2, 2.4, 2.6)
BIAS_GRID = tuple(round(0.05 * step, 2) for step in range(24))
OUTPUT_RATIO = 0.93
GATE_ON = 0.2
LEAKAGE = 0.05e-6
# the rectify run and three block runs at once, one ngspice thread each
PARALLEL = 4
LOG_ERRORS = ("Error", "error:", "Timestep too small", "failed!")

SWITCH_FIGURES = ("switch_p_ohm", "switch_n_ohm", "pair_p_ohm", "pair_n_ohm", "gate_p_on", "gate_n_on")
RELEASE_FIGURES = ("release_ns", "turnon_ns")
GATE_FIGURES = ("gate_charge_pc", "gate_low")
INPUT_FIGURES = ("input_p_pf", "input_n_pf")
BIAS_FIGURES = ("displacement_ua", "rest_ua")
BIAS_COLUMNS = ("time", "vin", "vsupply", "issa")
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def note(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


def load_module(name, path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


# Settings from the environment

def read_settings(environ):
    missing = [name for name in ENVIRONMENT if not environ.get(name, "").strip()]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    try:
        vpeak = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD holds '{environ['SIGNOFF_VDD']}', not a number") from None
    if not (math.isfinite(vpeak) and vpeak > 0):
        raise BenchError(f"SIGNOFF_VDD must be a positive amplitude, got {vpeak}")
    settings = {
        "corner": environ["SIGNOFF_CORNER"].strip(),
        "vpeak": vpeak,
        "header": Path(environ["SIGNOFF_HEADER"]),
        "netlist": Path(environ["SIGNOFF_NETLIST"]),
        "folder": Path(environ["SIGNOFF_DIR"]),
    }
    for key in ("header", "netlist"):
        if not settings[key].is_file():
            raise BenchError(f"{settings[key]} is missing")
    return settings


# Parsing of printed values

def parse_figures(text, names):
    """Values printed as 'name = number' for each of names; a missing or garbled one fails."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise BenchError(f"{name} is not printed")
        values = set()
        for field in found:
            if not re.fullmatch(NUMBER, field):
                raise BenchError(f"{name} is printed as '{field}', not a number")
            values.add(float(field))
        if len(values) > 1:
            raise BenchError(f"{name} is printed with {len(values)} different values")
        value = values.pop()
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        figures[name] = value
    return figures


def check_log(text, returncode, label):
    if returncode != 0:
        raise BenchError(f"{label}: ngspice exited with {returncode}")
    for line in text.splitlines():
        if any(word in line for word in LOG_ERRORS):
            raise BenchError(f"{label}: {line.strip()}")


def positive(figures, names, label):
    for name in names:
        if not figures[name] > 0:
            raise BenchError(f"{label}: {name} is {figures[name]:.6g}, not positive")


def worst(values, pick=max):
    """The worst of unequal values, the same in either order."""
    values = list(values)
    if not values:
        raise BenchError("no values to pick from")
    return pick(values)


def nearest_index(grid, value):
    """Index of the grid point nearest value; the grid may run either way."""
    grid = np.asarray(grid, dtype=float)
    if grid.size == 0 or not np.all(np.isfinite(grid)):
        raise BenchError("the grid is empty or not finite")
    return int(np.argmin(np.abs(grid - value)))


def bias_table(vin, vsupply, current, grid=BIAS_GRID, displacement=0.0):
    """VSSA current on a grid of IN / VDD, from a quasi-static sweep of IN in either direction.

    Along the sweep only samples that pass every earlier input are kept, so that the step of IN at a
    comparator edge keeps the branch that the sweep came from. The sweep's own displacement current
    is taken off every sample.
    """
    vin, vsupply, current = (np.asarray(array, dtype=float) for array in (vin, vsupply, current))
    current = current - displacement
    if not (vin.size == vsupply.size == current.size) or vin.size < 2:
        raise BenchError("the bias sweep holds too few points")
    if np.any(vsupply <= 0):
        raise BenchError("the supply of the bias sweep is not positive")
    fraction = vin / vsupply

    # Keep the samples that extend the sweep
    falling = fraction[-1] < fraction[0]
    edge = np.minimum.accumulate(fraction) if falling else np.maximum.accumulate(fraction)
    keep = np.concatenate(([True], edge[1:] != edge[:-1]))
    fraction, current = fraction[keep], current[keep]
    order = np.argsort(fraction)
    fraction, current = fraction[order], current[order]

    # Check the coverage, then interpolate
    grid = np.asarray(grid, dtype=float)
    if fraction[0] > grid.min() + 0.01 or fraction[-1] < grid.max():
        raise BenchError(
            f"the bias sweep covers IN / VDD {fraction[0]:.3f} to {fraction[-1]:.3f}, "
            f"the table needs {grid.min():g} to {grid.max():g}"
        )
    table = np.interp(grid, fraction, current)

    # Take leakage that reads a few nanoamperes negative as zero, and fail on a real negative current
    if table.min() < -LEAKAGE:
        index = int(np.argmin(table))
        raise BenchError(f"the bias current is {table[index] * 1e6:.3f} uA at IN / VDD {grid[index]:g}")
    return np.maximum(table, 0.0)


# Deck writing

def include_path(line, deck_folder):
    match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
    if not match:
        return None
    path = Path(match[1].strip("'\""))
    return path if path.is_absolute() else (deck_folder / path).resolve()


def resolve_includes(lines, deck_folder):
    """Point every relative .include at an absolute path, and drop the project's own cells."""
    kept = []
    for line in lines:
        path = include_path(line, deck_folder)
        if path is None:
            kept.append(line)
        elif path.parent != NETLIST.resolve():
            kept.append(f".include {path}")
    return kept


def corner_deck(text, deck_folder, header, netlist, params, extra=()):
    """A bench deck with the corner's header and cells in place of its own models and netlist."""
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith(("*", ".")):
        raise BenchError("the deck has no title line")
    body = [line for line in lines[1:] if not re.match(r"(?i)^\s*\.lib\s", line)]
    body = resolve_includes(body, deck_folder)
    if not any(re.match(r"(?i)^\s*\.end\s*$", line) for line in body):
        raise BenchError("the deck has no .end line")

    # The last .param wins, so the run's values go just before .end
    overrides = [f".param {name}={value:.6g}" for name, value in params.items()]
    end = max(index for index, line in enumerate(body) if re.match(r"(?i)^\s*\.end\s*$", line))
    head = [lines[0], f".include {header}", f".include {netlist}", *extra]
    return "\n".join(head + body[:end] + overrides + body[end:]) + "\n"


def top_subcircuit(text):
    """The floe_bridge subcircuit without the .include lines of its cells."""
    lines = [line for line in text.splitlines() if not re.match(r"(?i)^\s*\.include\s", line)]
    if not any(re.match(r"(?i)^\s*\.subckt\s+floe_bridge\s", line) for line in lines):
        raise BenchError("netlist/floe_bridge.sp holds no floe_bridge subcircuit")
    return lines


# Running ngspice

def run_deck(folder, text, label):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    started = time.monotonic()
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    note(f"{label} done in {time.monotonic() - started:.1f} s")
    check_log(log, done.returncode, label)
    return done.stdout


class Runner:
    def __init__(self, settings):
        self.settings = settings
        self.folder = settings["folder"]

    def block(self, deck, supply, names):
        label = f"{deck} at {supply:g} V"
        text = corner_deck((BENCHES / deck).read_text(), BENCHES, self.settings["header"], self.settings["netlist"],
                           {"vdd": self.settings["vpeak"], "supply": supply})
        output = run_deck(self.folder / f"{Path(deck).stem}_{supply:g}", text, label)
        try:
            return parse_figures(output, names)
        except BenchError as error:
            raise BenchError(f"{label}: {error}") from None

    def bias(self, supply):
        label = f"model_bias.sp at {supply:g} V"
        folder = self.folder / f"model_bias_{supply:g}"
        text = corner_deck((BENCHES / "model_bias.sp").read_text(), BENCHES, self.settings["header"],
                           self.settings["netlist"], {"vdd": self.settings["vpeak"], "supply": supply})
        output = run_deck(folder, text, label)
        try:
            figures = parse_figures(output, BIAS_FIGURES)
            wave = measure_rectify.read_waveform(folder / "bias.dat", BIAS_COLUMNS)
            return bias_table(wave["vin"], wave["vsupply"], wave["issa"],
                              displacement=figures["displacement_ua"] * 1e-6) * 1e6
        except (measure_rectify.MeasureError, BenchError) as error:
            raise BenchError(f"{label}: {error}") from None

    def rectify(self):
        deck = BENCHES / "rectify.sp"
        bridge = top_subcircuit((NETLIST / "floe_bridge.sp").read_text())
        text = corner_deck(deck.read_text(), BENCHES, self.settings["header"], self.settings["netlist"],
                           {"vdd": self.settings["vpeak"]}, bridge)
        folder = self.folder / "rectify"
        run_deck(folder, text, "rectify.sp")
        try:
            wave = measure_rectify.read_waveform(folder / "rectify.dat")
            figures = measure_rectify.measure(wave)
            measure_rectify.check_target(figures["vpeak_v"], self.settings["vpeak"], 0.5)
        except measure_rectify.MeasureError as error:
            raise BenchError(f"rectify.sp: {error}") from None
        return figures


# Blocks from the runs

def check_switch(figures, supply, label):
    positive(figures, ("switch_p_ohm", "switch_n_ohm", "pair_p_ohm", "pair_n_ohm"), label)
    for name in ("gate_p_on", "gate_n_on"):
        if figures[name] > GATE_ON * supply:
            raise BenchError(f"{label}: {name} is {figures[name]:.3f} V, so the switch is not fully on")


def build_blocks(model, corner, switch, release, bias, gate, inputs):
    grid = list(VDD_GRID)
    for supply in grid:
        label = f"{corner}, VDD {supply:g} V"
        check_switch(switch[supply], supply, label)
        positive(gate[supply], ("gate_charge_pc",), label)
        if gate[supply]["gate_low"] > GATE_ON * supply:
            raise BenchError(f"{label}: the switch gate never falls in model_gate.sp")
    positive(inputs, INPUT_FIGURES, corner)

    source = {
        "switch_p_ohm": f"model_switch.sp at {corner}",
        "switch_n_ohm": f"model_switch.sp at {corner}",
        "pair_p_ohm": f"model_switch.sp at {corner}",
        "pair_n_ohm": f"model_switch.sp at {corner}",
        "release_ns": f"model_release.sp at {corner}",
        "turnon_ns": f"model_release.sp at {corner}",
        "bias_ua": f"model_bias.sp at {corner}",
        "gate_charge_pc": f"model_gate.sp at {corner}",
        "input_pf": f"model_input.sp at {corner}, the larger input",
    }
    return model.Blocks(
        corner=corner,
        vdd_v=grid,
        switch_p_ohm=[switch[supply]["switch_p_ohm"] for supply in grid],
        switch_n_ohm=[switch[supply]["switch_n_ohm"] for supply in grid],
        pair_p_ohm=[switch[supply]["pair_p_ohm"] for supply in grid],
        pair_n_ohm=[switch[supply]["pair_n_ohm"] for supply in grid],
        release_ns=[release[supply]["release_ns"] for supply in grid],
        turnon_ns=[release[supply]["turnon_ns"] for supply in grid],
        bias_vin_v=list(BIAS_GRID),
        bias_ua=[[float(value) for value in bias[supply]] for supply in grid],
        gate_charge_pc=[gate[supply]["gate_charge_pc"] for supply in grid],
        input_pf=worst(inputs.values()),
        source=source,
    )


def block_figures(blocks, vout):
    """The block figures at the grid supply nearest the transistor run's VOUT."""
    index = nearest_index(blocks.vdd_v, vout)
    unity = nearest_index(blocks.bias_vin_v, 1.0)
    return {
        "block_vdd_v": blocks.vdd_v[index],
        "switch_p_ohm": blocks.switch_p_ohm[index],
        "switch_n_ohm": blocks.switch_n_ohm[index],
        "switch_ohm": worst((blocks.switch_p_ohm[index], blocks.switch_n_ohm[index])),
        "pair_p_ohm": blocks.pair_p_ohm[index],
        "pair_n_ohm": blocks.pair_n_ohm[index],
        "pair_ohm": worst((blocks.pair_p_ohm[index], blocks.pair_n_ohm[index])),
        "release_ns": blocks.release_ns[index],
        "turnon_ns": blocks.turnon_ns[index],
        "bias_at_vdd_ua": blocks.bias_ua[index][unity],
        "gate_charge_pc": blocks.gate_charge_pc[index],
        "input_pf": blocks.input_pf,
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        settings = read_settings(os.environ)
        model = load_module("floe_model", ROOT / "model/floe_model.py")
        corner, vpeak = settings["corner"], settings["vpeak"]
        settings["folder"].mkdir(parents=True, exist_ok=True)
        note(f"corner {corner}, {vpeak:g} V peak, runs in {settings['folder']}")

        # Start the rectify run first, since it is the longest, then the blocks beside it
        runner = Runner(settings)
        pool = ThreadPoolExecutor(max_workers=PARALLEL)
        try:
            rectify = pool.submit(runner.rectify)
            inputs = pool.submit(runner.block, "model_input.sp", OUTPUT_RATIO * vpeak, INPUT_FIGURES)
            jobs = {
                supply: (
                    pool.submit(runner.block, "model_switch.sp", supply, SWITCH_FIGURES),
                    pool.submit(runner.block, "model_release.sp", supply, RELEASE_FIGURES),
                    pool.submit(runner.bias, supply),
                    pool.submit(runner.block, "model_gate.sp", supply, GATE_FIGURES),
                )
                for supply in VDD_GRID
            }
            switch = {supply: job[0].result() for supply, job in jobs.items()}
            release = {supply: job[1].result() for supply, job in jobs.items()}
            bias = {supply: job[2].result() for supply, job in jobs.items()}
            gate = {supply: job[3].result() for supply, job in jobs.items()}
            blocks = build_blocks(model, corner, switch, release, bias, gate, inputs.result())

            # Solve the model while the rectify run goes on
            model.save_blocks(blocks, settings["folder"] / "blocks.json")
            note(f"wrote {settings['folder'] / 'blocks.json'}")
            result = model.solve(blocks, vpeak)
            note(f"model at {vpeak:g} V peak: PCE {result.pce_pct:.2f} %, VOUT {result.vout_v:.3f} V")
            transistor = rectify.result()
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
    except (BenchError, OSError, ValueError, ArithmeticError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    # Compare the model with the transistors
    transistor_vout = transistor["vout_ratio"] * transistor["vpeak_v"]
    figures = {
        "model_pce_pct": result.pce_pct,
        "transistor_pce_pct": transistor["pce_pct"],
        "pce_error_pts": abs(result.pce_pct - transistor["pce_pct"]),
        "model_vout_ratio": result.vout_ratio,
        "transistor_vout_ratio": transistor["vout_ratio"],
        "model_vout_v": result.vout_v,
        "transistor_vout_v": transistor_vout,
        "model_reverse_charge_pct": result.reverse_charge_pct,
        "transistor_reverse_charge_pct": transistor["reverse_charge_pct"],
        "model_release_ns": result.release_ns,
        "transistor_release_max_ns": transistor["release_max_ns"],
        "transistor_bias_ua": transistor["bias_ua"],
    }
    figures.update({f"model_loss_{name}_mw": value for name, value in result.losses_mw.items()})
    figures.update(block_figures(blocks, transistor_vout))
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"model_bench: error: {', '.join(bad)} not finite", file=sys.stderr)
        return 1
    print_figures(figures)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s")
    return 0


measure_rectify = load_module("measure_rectify", BENCHES / "measure_rectify.py")

if __name__ == "__main__":
    sys.exit(main())
