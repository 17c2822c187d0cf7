# floe-bridge sizing decks

import os
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

import numpy as np

from common import LOGIC_FINGER_UM, REPO, SizingError, fingers

SCRATCH = Path(os.environ.get("FLOE_SCRATCH", REPO / "build" / "size"))
FAILURE = re.compile(r"error|timestep too small|aborted|singular matrix|no such vector|could not|cannot|fatal",
                     re.IGNORECASE)


# run ngspice

class Spice:
    def __init__(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SizingError("PDK_ROOT is not set")
        self.spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not self.spiceinit.exists():
            raise SizingError(f"missing {self.spiceinit}")
        self.kit = self.spiceinit.parent.parent.parent
        self.folder = None
        self.count = 0
        self.seconds = 0.0

    def run(self, name, deck, outputs=()):
        if self.folder is None:
            SCRATCH.mkdir(parents=True, exist_ok=True)
            self.folder = Path(tempfile.mkdtemp(prefix="size_", dir=SCRATCH))
        self.count += 1
        folder = self.folder / f"{self.count:04d}_{name}"
        folder.mkdir()
        shutil.copy(self.spiceinit, folder / ".spiceinit")
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=900)
        self.seconds += time.monotonic() - start
        log = result.stdout + result.stderr
        (folder / "ngspice.log").write_text(log)
        problems = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
        if result.returncode or problems:
            detail = "; ".join(problems[:4]) or f"exit status {result.returncode}"
            raise SizingError(f"ngspice run {name} failed ({folder}): {detail}")
        for output in outputs:
            path = folder / output
            if not path.exists() or path.stat().st_size == 0:
                raise SizingError(f"ngspice run {name} wrote no {output} ({folder})")
        return folder, result.stdout


def deck_head(title, corner=None, temp=27, resistor=None, capacitor=False, mismatch=False,
              transient=False, seed=None):
    lines = [f"* {title}"]
    suffix = "_mismatch" if mismatch else ""
    if corner:
        lines.append(f".lib cornerMOShv.lib mos_{corner}{suffix}")
    if resistor:
        lines.append(f".lib cornerRES.lib res_{resistor}{suffix}")
    if capacitor:
        lines.append(".lib cornerCAP.lib cap_typ")
    lines.append(f".temp {temp}")
    if transient:
        lines.append(".option method=gear reltol=1e-4")
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def control(*commands):
    return [".control", "set num_threads=1", *commands, ".endc", ".end"]


def read_wrdata(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count + 1 or data.shape[0] < 1:
        raise SizingError(f"{path} holds {data.shape[1]} columns, expected {count + 1}")
    if not np.all(np.isfinite(data)):
        raise SizingError(f"{path} holds values that are not finite")
    return data


def read_prints(stdout, names):
    values = {}
    for line in stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SizingError(f"ngspice printed no value for {', '.join(missing[:4])}")
    return [values[name.lower()] for name in names]


# build netlist lines

def mos(name, kind, drain, gate, source, bulk, width, length, ng=None):
    ng = ng or fingers(width, LOGIC_FINGER_UM)
    return f"x{name} {drain} {gate} {source} {bulk} sg13_hv_{kind}mos w={width:.6g}u l={length:.6g}u ng={ng}"


def opvar(name, kind, quantity):
    return f"@n.x{name}.nsg13_hv_{kind}mos[{quantity}]"


def inverter(name, node_in, node_out, vdd, vss, bulk, wn, wp, ln, lp, stack=1, ng_n=None, ng_p=None):
    n_nodes = [node_out] + [f"{name}_ns{k}" for k in range(1, stack)] + [vss]
    p_nodes = [node_out] + [f"{name}_ps{k}" for k in range(1, stack)] + [vdd]
    lines = []
    for k in range(stack):
        lines.append(mos(f"{name}_n{k}", "n", n_nodes[k], node_in, n_nodes[k + 1], bulk, wn, ln, ng_n))
        lines.append(mos(f"{name}_p{k}", "p", p_nodes[k], node_in, p_nodes[k + 1], vdd, wp, lp, ng_p))
    return lines


def crossing(time_s, signal, level, rising, after=0.0):
    offset = signal - level
    if rising:
        hits = np.where((offset[:-1] < 0) & (offset[1:] >= 0) & (time_s[:-1] >= after))[0]
    else:
        hits = np.where((offset[:-1] > 0) & (offset[1:] <= 0) & (time_s[:-1] >= after))[0]
    if not len(hits):
        return None
    i = hits[0]
    return time_s[i] + (time_s[i + 1] - time_s[i]) * offset[i] / (offset[i] - offset[i + 1])
