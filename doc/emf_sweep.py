#!/usr/bin/env python3
"""EMF sweep of the rectifier and the passive pair."""

import argparse
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/floe_bridge.toml"
BENCH = "emf_pair"
OUT = ROOT / "build/emf_sweep"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
EMFS = tuple(round(1.5 + 0.1 * step, 1) for step in range(19))
CIRCUITS = ("rectifier", "reference")
FIGURES = ("vout_v", "vpeak_v", "pce_pct", "gate_p_edges", "gate_n_edges", "mode_changes", "active")
sys.path.insert(0, str(ROOT / "benches"))
import measure_emf  # noqa: E402


def progress(text):
    print(f"emf_sweep: {text}", flush=True)


def read_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def run_figures(run, emf):
    """Each circuit's figures of one run folder, or the reason it gave none, and the VOUT ratio if both gave theirs."""
    if run is None or not run.is_dir():
        reason = "the run left no folder"
    elif not (run / "post.log").exists():
        reason = "the simulation left no measurement" if (run / "run.log").exists() else "the run did not start"
    else:
        reason = None
    if reason:
        return {circuit: {"failed": reason} for circuit in CIRCUITS} | {"vout_ratio": None}

    # Take each circuit's figures, or its own error line
    text = (run / "post.log").read_text(errors="replace")
    figures = read_figures(run / "post.log")
    errors = [line.split("error:", 1)[1].strip() for line in text.splitlines() if "error:" in line]
    label = measure_emf.emf_label(emf)
    result = {"vout_ratio": figures.get(f"vout_ratio_{label}")}
    for circuit in CIRCUITS:
        names = {name: f"{circuit}_{label}_{name}" for name in FIGURES}
        if all(name in figures for name in names.values()):
            result[circuit] = {name: figures[key] for name, key in names.items()}
            continue
        own = [error.split(f", {circuit}: ", 1)[1] for error in errors if f", {circuit}: " in error]
        result[circuit] = {"failed": (own or errors or ["the measurement printed no figures"])[0]}
    return result


def run_sweep(corners, emfs, jobs):
    values = ",".join(f"{emf:.1f}" for emf in emfs)
    progress(f"{BENCH} at {', '.join(corners)} for EMF {values} V on {jobs} cores")
    subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "--at", f"emf={values}",
                    "--out", str(OUT), "-j", str(jobs)], cwd=ROOT, stdout=subprocess.DEVNULL)


def collect(corners, emfs):
    runs = OUT / "spec" / BENCH
    return {corner: {emf: run_figures(runs / f"{corner}_emf_{emf:.1f}", emf) for emf in emfs} for corner in corners}


def cell(value, digits):
    return "no value" if value is None else f"{value:.{digits}f}"


def write_record(sweep, stamp, path):
    emfs = sorted({emf for results in sweep.values() for emf in results})
    lines = ["EMF sweep", "=========", "",
             "This file is written by ``doc/emf_sweep.py`` (``make emf-sweep``) and is not edited by hand. Each run",
             "is ``signoff sim signoff/floe_bridge.toml emf_pair`` at one EMF, from a cold start, with the core",
             "extracted (merged fingers), the nMOS pair and edge capacitors schematic, and no mismatch samples.",
             "The passive pair is the bench's reference on the same leaf blocks (``benches/passive_pair.sp``).",
             "The mode is the one the rectifier's settled window ends in, by the rule of ``benches/measure_emf.py``.",
             f"Run of {stamp}, at {', '.join(sweep)} and EMFs of {', '.join(f'{emf:.1f}' for emf in emfs)} V.",
             "You can write the record again from the runs left in ``build/emf_sweep`` with",
             "``python3 doc/emf_sweep.py --no-run`` and the same corners and EMFs.", ""]
    failures = []
    for corner, results in sweep.items():
        lines += [corner, "-" * len(corner), "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - EMF (V)", "     - VOUT (V)", "     - VOUT, passive (V)", "     - ratio",
                  "     - Vpeak (V)", "     - Vpeak, passive (V)", "     - PCE (%)", "     - PCE, passive (%)",
                  "     - mode", "     - mode changes"]
        for emf, result in results.items():
            rectifier, reference = result["rectifier"], result["reference"]
            for circuit in CIRCUITS:
                if "failed" in result[circuit]:
                    failures.append(f"- {corner}, EMF {emf:.1f} V, {circuit}: {result[circuit]['failed']}.")
            mode = "no value" if "active" not in rectifier else ("active" if rectifier["active"] else "passive")
            changes = rectifier.get("mode_changes")
            lines += [f"   * - {emf:.1f}", f"     - {cell(rectifier.get('vout_v'), 3)}",
                      f"     - {cell(reference.get('vout_v'), 3)}", f"     - {cell(result['vout_ratio'], 3)}",
                      f"     - {cell(rectifier.get('vpeak_v'), 3)}", f"     - {cell(reference.get('vpeak_v'), 3)}",
                      f"     - {cell(rectifier.get('pce_pct'), 1)}", f"     - {cell(reference.get('pce_pct'), 1)}",
                      f"     - {mode}", f"     - {cell(changes, 0)}"]
        lines.append("")
    lines += ["Runs that gave no value", "-----------------------", ""]
    lines += failures or ["Every run gave its figures."]
    path.write_text("\n".join(lines) + "\n")
    progress(f"wrote {path.relative_to(ROOT)}")


def plot(sweep, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = 2 if len(sweep) > 1 else 1
    rows = (len(sweep) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(4.2 * columns, 3.0 * rows), squeeze=False)
    for axis, (corner, results) in zip(axes.flat, sweep.items()):
        efficiency = axis.twinx()
        for circuit, colour, name in (("rectifier", "C0", "rectifier"), ("reference", "C1", "passive pair")):
            points = [(emf, result[circuit]) for emf, result in results.items() if "failed" not in result[circuit]]
            emfs = [emf for emf, _ in points]
            axis.plot(emfs, [figures["vout_v"] for _, figures in points], "o-", ms=3, color=colour, label=f"VOUT, {name}")
            efficiency.plot(emfs, [figures["pce_pct"] for _, figures in points], "s--", ms=3, color=colour,
                            label=f"PCE, {name}")
        failed = [emf for emf, result in results.items() if "failed" in result["rectifier"]]
        if failed:
            axis.plot(failed, [0.0] * len(failed), "x", color="C3", label="rectifier, no value")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("EMF amplitude (V)")
        axis.set_ylabel("VOUT (V)")
        efficiency.set_ylabel("PCE (%)")
        axis.grid(alpha=0.3)
        handles = axis.get_legend_handles_labels()
        more = efficiency.get_legend_handles_labels()
        axis.legend(handles[0] + more[0], handles[1] + more[1], fontsize=6, loc="lower right")
    for axis in list(axes.flat)[len(sweep):]:
        axis.set_visible(False)
    figure.text(0.99, 0.005, "generated by doc/emf_sweep.py", ha="right", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    progress(f"wrote {path.relative_to(ROOT)}")


def parse_list(text, allowed=None, kind=float):
    values = [kind(word) for word in text.split(",") if word.strip()]
    if allowed is not None:
        unknown = [value for value in values if value not in allowed]
        if unknown:
            raise SystemExit(f"emf_sweep: error: unknown {', '.join(map(str, unknown))}")
    return tuple(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default 2)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--emfs", default=",".join(f"{emf:.1f}" for emf in EMFS), help="EMFs in volts, with commas")
    parser.add_argument("--no-run", action="store_true", help="write the record from the runs already in build/emf_sweep")
    parser.add_argument("--record", type=Path, default=ROOT / "doc/emf_sweep.rst", help="record to write")
    parser.add_argument("--picture", type=Path, default=ROOT / "doc/emf_sweep.png", help="plot to write")
    args = parser.parse_args()
    corners = parse_list(args.corners, CORNERS, str.strip)
    emfs = tuple(round(emf, 1) for emf in parse_list(args.emfs))
    if not corners or not emfs or args.jobs < 1:
        raise SystemExit("emf_sweep: error: the sweep needs a corner, an EMF and at least one job")

    # Run or reuse the runs
    stamp_file = OUT / "stamp.txt"
    if args.no_run:
        if not stamp_file.exists():
            raise SystemExit(f"emf_sweep: error: {stamp_file} is missing, so the runs in build/emf_sweep are not known")
        stamp = stamp_file.read_text().strip()
    else:
        revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                  text=True).stdout.strip()
        stamp = f"revision {revision or 'unknown'}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"
        run_sweep(corners, emfs, args.jobs)
        OUT.mkdir(parents=True, exist_ok=True)
        stamp_file.write_text(stamp + "\n")

    # Write the record and the plot
    sweep = collect(corners, emfs)
    (OUT / "emf_sweep.json").write_text(json.dumps({corner: {str(emf): result for emf, result in results.items()}
                                                    for corner, results in sweep.items()}, indent=1))
    failed = sum(any("failed" in result[circuit] for circuit in CIRCUITS)
                 for results in sweep.values() for result in results.values())
    progress(f"{failed} of {len(corners) * len(emfs)} runs gave no value for one circuit or both")
    write_record(sweep, stamp, args.record)
    plot(sweep, args.picture)


if __name__ == "__main__":
    main()
