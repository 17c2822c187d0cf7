#!/usr/bin/env python3
"""Run a plain bench at one corner of the kit."""

import argparse
import re
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# process, temperature and passive corner of each name
CORNERS = {
    "tt": ("tt", 27, "typ"),
    "ss_cold": ("ss", 0, "wcs"),
    "ss_hot": ("ss", 70, "wcs"),
    "ff_hot": ("ff", 70, "bcs"),
    "ff_cold": ("ff", 0, "bcs"),
    "sf": ("sf", 27, "typ"),
    "fs": ("fs", 27, "typ"),
    "tt_bcs": ("tt", 27, "bcs"),
    "tt_wcs": ("tt", 27, "wcs"),
    "ss_cold_bcs": ("ss", 0, "bcs"),
    "ff_hot_wcs": ("ff", 70, "wcs"),
}


def deck_text(deck, corner, vdd, params=()):
    process, temp, passive = CORNERS[corner]
    lines = deck.read_text().splitlines()
    # point relative includes at the deck's own folder, since ngspice runs in the run folder
    body = re.sub(r"(?m)^\.include (?!/)(\S+)", lambda match: f".include {(deck.parent / match[1]).resolve()}", "\n".join(lines[1:]))
    header = [
        f"{lines[0]} at {corner}",
        f".lib {MODELS}/models/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/models/cornerRES.lib res_{passive}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{passive}",
        f".temp {temp}",
    ]
    # the last .param wins, so the amplitude and overrides go just before the closing .end,
    # never before .endc or .ends
    overrides = [f"vdd={vdd}"] if vdd else []
    overrides += list(params)
    lines = "".join(f".param {item}\n" for item in overrides)
    body = re.sub(r"(?m)^\.end\s*\Z", lambda match: lines + match[0], body)
    return "\n".join(header) + "\n" + body + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float, help="target amplitude in volts peak")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="override a .param of the deck, for example supply=1.35")
    parser.add_argument("--out", type=Path, default=ROOT / "build/benches")
    args = parser.parse_args()

    # Prepare the run folder
    name = f"{args.deck.stem}_{args.corner}" + (f"_{args.vdd:g}" if args.vdd else "")
    name += "".join(f"_{item.replace('=', '')}" for item in args.param)
    folder = args.out / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck_text(args.deck.resolve(), args.corner, args.vdd, args.param))

    # Run ngspice, one thread
    print(f"run_corner: {args.deck} at {args.corner} in {folder}", file=sys.stderr, flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    failed = done.returncode != 0 or any(word in done.stdout for word in ("Error", "error:", "Timestep too small", "failed!"))
    for line in done.stdout.splitlines():
        if not line.startswith(("Reference value", " Reference value")):
            print(line)
    if failed:
        print(f"run_corner: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
