#!/usr/bin/env python3
"""Amplitude sweep of the model and the transistors."""

import argparse
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/floe_bridge.toml"
OUT = ROOT / "build/sweep"
CORNERS = ("tt", "ss_cold", "ff_hot")
AMPLITUDES = (1.6, 1.8, 2.0, 2.2, 2.4, 2.6)
sys.path.insert(0, str(ROOT / "model"))
import floe_model  # noqa: E402


def progress(text):
    print(f"sweep: {text}", flush=True)


def read_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def run_folder(runs, corner, amplitude):
    """The run folder of one amplitude, named CORNER_vdd_X.X by signoff sim; None if there is none."""
    names = {f"{corner}_vdd_{amplitude:.1f}", f"{corner}_vdd_{amplitude:g}"}
    found = [folder for folder in runs if folder.name in names]
    return found[0] if found else None


def rectify_figures(run):
    """The figures of one rectify run, or the reason it gave none."""
    post = run / "post.log" if run else None
    figures = read_figures(post) if post and post.exists() else {}
    if "pce_pct" in figures:
        return figures
    if post and post.exists():
        errors = [line for line in post.read_text().splitlines() if "error" in line]
        return {"failed": errors[-1].split("error:", 1)[-1].strip() if errors else "the run left no measurement"}
    if run and (run / "run.log").exists():
        return {"failed": "the amplitude search did not settle"}
    return {"failed": "the run left no folder"}


def transistor_sweep(corner, cores, run=True):
    """Rectify on the extracted core at every amplitude; a run with no figures keeps the reason."""
    folder = OUT / f"rectify_{corner}"
    if run:
        amplitudes = ",".join(f"{amplitude:g}" for amplitude in AMPLITUDES)
        progress(f"rectify at {corner} for {amplitudes} V peak")
        subprocess.run(["signoff", "sim", CONFIG, "rectify", "--corner", corner, "--samples", "0", "--at",
                        f"vdd={amplitudes}", "--out", str(folder), "-j", str(cores)], cwd=ROOT, stdout=subprocess.DEVNULL)
    runs = list((folder / "spec/rectify").glob("*")) if (folder / "spec/rectify").is_dir() else []
    return {amplitude: rectify_figures(run_folder(runs, corner, amplitude)) for amplitude in AMPLITUDES}


def model_sweep(corner, run=True):
    """The model bench's block simulations at the corner, then the model at every amplitude."""
    folder = OUT / f"model_{corner}"
    if run:
        progress(f"model block simulations at {corner}")
        subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder), "-j", "1"],
                       cwd=ROOT, stdout=subprocess.DEVNULL)
    found = list(folder.glob("spec/model/*/blocks.json"))
    if not found:
        return {amplitude: {"failed": "the block simulations gave no parameters"} for amplitude in AMPLITUDES}
    blocks = floe_model.load_blocks(found[0])
    results = {}
    for amplitude in AMPLITUDES:
        try:
            result = floe_model.solve(blocks, amplitude)
        except (ValueError, RuntimeError) as error:
            results[amplitude] = {"failed": str(error)}
            continue
        results[amplitude] = {"pce_pct": result.pce_pct, "vout_ratio": result.vout_ratio,
                              "losses_mw": result.losses_mw, "pin_mw": result.pin_mw}
    return results


def cell(figures, key, digits):
    return f"{figures[key]:.{digits}f}" if key in figures else "no value"


def write_record(sweep, stamp):
    lines = ["Amplitude sweep", "===============", "",
             "This file is written by ``doc/sweep.py`` (``make sweep``) and is not edited by hand. The transistor",
             "figures are from ``signoff sim signoff/floe_bridge.toml rectify`` with the core extracted (merged",
             "fingers), the nMOS pair and edge capacitors schematic, no mismatch samples. The model figures are from",
             "``model/floe_model.py`` with the parameters of the model bench's block simulations at the same corner.",
             f"Run of {stamp}.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Vpeak (V)", "     - PCE, model (%)", "     - PCE, extracted (%)",
             "     - VOUT/Vpeak, model", "     - VOUT/Vpeak, extracted"]
    failures = []
    for corner in CORNERS:
        for amplitude in AMPLITUDES:
            model, transistor = sweep[corner]["model"][amplitude], sweep[corner]["transistor"][amplitude]
            lines += [f"   * - {corner}", f"     - {amplitude:.1f}", f"     - {cell(model, 'pce_pct', 1)}",
                      f"     - {cell(transistor, 'pce_pct', 1)}", f"     - {cell(model, 'vout_ratio', 3)}",
                      f"     - {cell(transistor, 'vout_ratio', 3)}"]
            for source, figures in (("model", model), ("extracted", transistor)):
                if "failed" in figures:
                    failures.append(f"- {corner}, {amplitude:.1f} V peak, {source}: {figures['failed']}.")
    lines += ["", "Runs that gave no value", "-----------------------", ""] + (failures or ["Every run gave its figures."])
    lines += ["", "Loss shares of the model", "------------------------", "",
              "Each loss as a share of the input power, at tt.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Vpeak (V)"]
    names = ("conduction", "reverse", "gate_drive", "bias", "edge", "other")
    lines += [f"     - {name.replace('_', ' ')} (%)" for name in names]
    for amplitude in AMPLITUDES:
        model = sweep["tt"]["model"][amplitude]
        lines.append(f"   * - {amplitude:.1f}")
        for name in names:
            share = 100 * model["losses_mw"][name] / model["pin_mw"] if "losses_mw" in model else None
            lines.append(f"     - {share:.1f}" if share is not None else "     - no value")
    (ROOT / "doc/sweep.rst").write_text("\n".join(lines) + "\n")
    progress("wrote doc/sweep.rst")


def plot(sweep):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    for corner, colour in zip(CORNERS, ("C0", "C3", "C2")):
        for source, style in (("model", "-"), ("transistor", "o")):
            points = [(amplitude, figures["pce_pct"]) for amplitude, figures in sweep[corner][source].items()
                      if "pce_pct" in figures]
            label = f"{corner}, {'model' if source == 'model' else 'extracted'}"
            axis.plot([a for a, _ in points], [p for _, p in points], style, color=colour, label=label)
    axis.axhline(75, color="grey", lw=0.8, ls=":")
    axis.set_xlabel("Vpeak (V)")
    axis.set_ylabel("PCE (%)")
    axis.set_title("PCE against amplitude, 1 kohm || 1 nF")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.text(0.99, 0.01, "generated by doc/sweep.py", ha="right", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/pce_vs_amplitude.png", dpi=90)
    progress("wrote doc/pce_vs_amplitude.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=6, help="cores for the transistor runs")
    parser.add_argument("--no-run", action="store_true", help="write the record from the runs already in build/sweep")
    args = parser.parse_args()
    stamp_file = OUT / "stamp.txt"
    if args.no_run:
        if not stamp_file.exists():
            raise SystemExit(f"sweep: error: {stamp_file} is missing, so the runs in build/sweep are not known")
        stamp = stamp_file.read_text().strip()
    else:
        revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                  text=True).stdout.strip()
        stamp = f"revision {revision or 'unknown'}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"
        OUT.mkdir(parents=True, exist_ok=True)
        stamp_file.write_text(stamp + "\n")
    sweep = {}
    for corner in CORNERS:
        sweep[corner] = {"transistor": transistor_sweep(corner, args.j, not args.no_run),
                         "model": model_sweep(corner, not args.no_run)}
    (OUT / "sweep.json").write_text(json.dumps(sweep, indent=1, default=str))
    write_record(sweep, stamp)
    plot(sweep)


if __name__ == "__main__":
    main()
