#!/usr/bin/env python3
"""Datasheet plots."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/plots"
AMPLITUDES = (1.6, 1.8, 2.0, 2.2, 2.4, 2.6)
sys.path.insert(0, str(ROOT / "benches"))
import measure_rectify  # noqa: E402


def run(amplitude):
    subprocess.run([sys.executable, str(ROOT / "benches/run_corner.py"), str(ROOT / "benches/rectify.sp"), "tt",
                    "--vdd", str(amplitude), "--out", str(OUT)], check=True, stdout=subprocess.DEVNULL)
    wave = measure_rectify.read_waveform(OUT / f"rectify_tt_{amplitude:g}/rectify.dat")
    try:
        return wave, measure_rectify.measure(wave)
    except measure_rectify.MeasureError as error:
        print(f"plots: {amplitude} V peak: {error}", flush=True)
        return wave, None


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Run the amplitude sweep at tt, one thread per run
    print(f"plots: rectify at tt for {', '.join(map(str, AMPLITUDES))} V peak", flush=True)
    workers = min(len(AMPLITUDES), max(1, len(os.sched_getaffinity(0)) - 1))
    with ThreadPoolExecutor(workers) as pool:
        results = dict(zip(AMPLITUDES, pool.map(run, AMPLITUDES)))

    # Plot PCE and output ratio against amplitude
    settled = [(amplitude, figures) for amplitude, (_, figures) in results.items() if figures]
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot([a for a, _ in settled], [f["pce_pct"] for _, f in settled], "o-", label="PCE, schematic")
    axis.plot([a for a, _ in settled], [100 * f["vout_ratio"] for _, f in settled], "s--", label="VOUT/Vpeak x 100")
    axis.axhline(75, color="grey", lw=0.8, ls=":")
    axis.set_xlabel("Vpeak (V)")
    axis.set_ylabel("%")
    axis.set_title("tt, 27 C, 1 kohm || 1 nF (schematic)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/pce_vs_amplitude.png", dpi=90)

    # Plot one period of switching at 2.0 V peak
    wave, figures = results[2.0]
    t = wave["time"]
    end = figures["window_end_ns"] * 1e-9
    period = 1 / 13.56e6
    inside = (t >= end - period) & (t <= end)
    figure, axes = plt.subplots(3, 1, figsize=(5, 5), sharex=True)
    time_ns = (t[inside] - (end - period)) * 1e9
    axes[0].plot(time_ns, wave["vin_p"][inside], label="INP")
    axes[0].plot(time_ns, wave["vin_n"][inside], label="INN")
    axes[0].plot(time_ns, wave["vout"][inside], label="VOUT")
    axes[1].plot(time_ns, wave["gate_p"][inside], label="gate P")
    axes[1].plot(time_ns, wave["gate_n"][inside], label="gate N")
    axes[2].plot(time_ns, wave["icoil"][inside] * 1e3, label="coil current")
    for axis, unit in zip(axes, ("V", "V", "mA")):
        axis.set_ylabel(unit)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title("tt, 2.0 V peak, one period (schematic)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/switching_2v0.png", dpi=90)

    # Print the sweep
    for amplitude, (_, figures) in results.items():
        text = "not settled" if not figures else ", ".join(f"{key} {figures[key]:.3f}" for key in ("pce_pct", "vout_ratio", "reverse_charge_pct", "bias_ua", "gate_edges"))
        print(f"plots: {amplitude} V peak: {text}")
    print("plots: wrote doc/pce_vs_amplitude.png and doc/switching_2v0.png")


if __name__ == "__main__":
    main()
