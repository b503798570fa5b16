#!/usr/bin/env python3
"""Draws the datasheet's curves from the run folders of a sign-off run.

usage: datasheet_plots.py [RUN_FOLDER] [OUTPUT_FOLDER]

RUN_FOLDER holds one folder for each bench with one for each corner and sample, as
`signoff run signoff/bandgap.toml` leaves them in build/signoff/bandgap/spec.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = {"tt": "tt, 1.8 V", "ss_cold": "ss, 1.4 V", "ff_hot": "ff, 1.98 V"}
TEMPERATURES = {"tt": "27 C", "ss_cold": "-20 C", "ff_hot": "100 C"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.0, 3.2)


def fail(message):
    sys.exit(f"datasheet_plots: {message}")


def table(path):
    if not path.is_file():
        fail(f"{path}: no such file")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if values.ndim != 2 or values.shape[1] != len(names):
        fail(f"{path}: unexpected layout")
    return names, values


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.grid(True, color="0.85")
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def temperature(run, out):
    fig, axes = figure()
    for corner, label in CORNERS.items():
        _, values = table(run / "drift" / corner / "drift.txt")
        axes.plot(values[:, 0], values[:, 1] * 1e3, color=COLOURS[corner], label=label)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.legend(fontsize=8)
    save(fig, out / "vref_temperature.png")


def supply(run, out):
    _, values = table(run / "supply" / "tt" / "supply_sweep.txt")
    ramp = values[values[:, 0] >= 310e-6]
    fig, axes = figure()
    axes.plot(ramp[:, 1], ramp[:, 2] * 1e3, color=COLOURS["tt"])
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("vref (mV)", color=COLOURS["tt"])
    current = axes.twinx()
    current.plot(ramp[:, 1], -ramp[:, 3] * 1e6, color="0.4", linestyle="--")
    current.set_ylabel("supply current (uA)", color="0.4")
    axes.set_title("tt, 27 C, 1 mV/us ramp", fontsize=9)
    save(fig, out / "vref_supply.png")


def psrr(run, out):
    fig, axes = figure()
    for corner, label in CORNERS.items():
        _, values = table(run / "psrr" / corner / "psrr.txt")
        gain = np.hypot(values[:, 1], values[:, 2])
        label = f"{label}, {TEMPERATURES[corner]}"
        axes.semilogx(values[:, 0], -20 * np.log10(gain), color=COLOURS[corner], label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=8)
    save(fig, out / "psrr.png")


def startup(run, out):
    fig, axes = figure()
    for corner, label in CORNERS.items():
        _, values = table(run / "startup" / corner / "startup.txt")
        shown = values[:, 0] <= 120e-6
        label = f"{label}, {TEMPERATURES[corner]}"
        axes.plot(values[shown, 0] * 1e6, values[shown, 1] * 1e3, color=COLOURS[corner], label=label)
    axes.set_xlabel("time (us), supply ramp from 1 us to 11 us")
    axes.set_ylabel("vref (mV)")
    axes.legend(fontsize=8)
    save(fig, out / "startup.png")


def noise(run, out):
    fig, axes = figure()
    for corner, label in CORNERS.items():
        _, values = table(run / "noise" / corner / "noise.txt")
        label = f"{label}, {TEMPERATURES[corner]}"
        axes.loglog(values[:, 0], values[:, 1] * 1e9, color=COLOURS[corner], label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("2 pF load, res_xhigh_po bodies noiseless", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, out / "noise.png")


def mismatch(run, out):
    samples = []
    for log in sorted((run / "mismatch").glob("tt_sample_*/run.log")):
        found = re.search(r"(?m)^vref_v\s*=\s*(\S+)", log.read_text())
        if not found:
            fail(f"{log}: no vref_v")
        samples.append(float(found.group(1)))
    if not samples:
        fail(f"{run / 'mismatch'}: no samples at tt")
    volts = np.array(samples) * 1e3
    fig, axes = figure()
    axes.hist(volts, bins=12, color=COLOURS["tt"], edgecolor="white")
    axes.set_xlabel("vref (mV)")
    axes.set_ylabel("samples")
    spread = 100 * volts.std(ddof=1) / volts.mean()
    axes.set_title(f"tt, {len(volts)} samples, sigma/mean {spread:.2f}%", fontsize=9)
    save(fig, out / "mismatch.png")


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bandgap/spec")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/datasheet")
    if not run.is_dir():
        fail(f"{run}: no run folder")
    out.mkdir(parents=True, exist_ok=True)
    for draw in (temperature, supply, psrr, noise, startup, mismatch):
        draw(run, out)


if __name__ == "__main__":
    main()
