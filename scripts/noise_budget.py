#!/usr/bin/env python3
"""Each device's share of the output noise, and the thermal noise of the res_xhigh_po bodies, from
a run folder of the noise bench left by signoff sim."""
import argparse
import collections
import os
import re
import subprocess
import sys
from pathlib import Path

BANDS = {
    "spot": ("lin 1 1k 1k", 1, 1e9, "nV/rtHz at 1 kHz"),
    "lf": ("dec 20 0.1 10", 4, 1e6, "uV rms, 0.1 to 10 Hz"),
    "band": ("dec 20 10 100k", 6, 1e6, "uV rms, 10 Hz to 100 kHz"),
}
COMPONENT = re.compile(r"[._](1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|ib|ic|rb|rc|re|thermal)$")
BODY = re.compile(r"^rbody t1 t2 resbody r = \{.*?\}\s*$", re.M | re.S)


def budget_deck(run_deck, name, bodies):
    """The bench's own deck up to its operating-point check, then one noise run for each figure
    with every device's contribution printed."""
    lines = run_deck.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("noise "))
    last = max(i for i, line in enumerate(lines) if line.strip() == "end")
    runs = []
    for band, (sweep, plot, _, _) in BANDS.items():
        runs += [f"noise v(vref) vsupply {sweep} 1", f"setplot noise{plot}", f"print all > {name}_{band}.txt"]
    deck = "\n".join(lines[:first] + runs + lines[last:]) + "\n"
    if bodies:
        deck = re.sub(r"(?m)^\.include \S*/models_resistors\.spice$", f".include {bodies}", deck)
    return deck


def plain_bodies(kit_models, target):
    """The kit's resistor models with the body of res_xhigh_po a plain resistor of its nominal
    value. The body's voltage terms move it by well under 0.1% at the bench's operating point, and
    signoff's set drops its temperature coefficient, so the plain body keeps that value too."""
    text = kit_models.read_text()
    start = text.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    end = text.index(".ends sky130_fd_pr__res_xhigh_po", start)
    cell, count = BODY.subn("rbody t1 t2 r = {rbody}\n", text[start:end], count=1)
    if count != 1:
        sys.exit("noise_budget: the body of res_xhigh_po was not found in the kit's models")
    target.write_text(text[:start] + cell + text[end:])


def contributions(path, total_name):
    parts = collections.defaultdict(float)
    total = None
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, value = match[1], float(match[2])
        if name == total_name:
            total = value
            continue
        component = COMPONENT.search(name)
        if component and name.startswith("onoise"):
            device = re.sub(r"^onoise(_total)?[._]", "", name[: component.start()])
            parts[device, component[1] == "1overf"] += value * value
    if total is None:
        sys.exit(f"noise_budget: no {total_name} in {path}")
    return total, parts


def device_labels(folder):
    """A label for every device of the macro's blocks by its kind and its nets, so that the fingers
    of one device, or the eight pnps of the array, come together under extraction's anonymous names."""
    text = re.sub(r"\n\+", " ", (folder / "cells.spice").read_text() + (folder / "run.sp").read_text())
    blocks, labels, cell = {}, {}, None
    for line in text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0] == ".ends":
            cell = None
        elif cell and words[0].startswith("x"):
            end = next((i for i, word in enumerate(words) if "=" in word), len(words)) - 1
            nets, model = words[1:end], words[end]
            if cell == "bandgap_top":
                blocks[words[0]] = model
            elif "pnp" in model:
                labels[cell, words[0]] = f"pnp, emitter {nets[2]}"
            elif "fet" in model:
                labels[cell, words[0]] = f"{model.split('__')[-1]}, d {nets[0]} g {nets[1]} s {nets[2]}"
    return blocks, labels


def group(device, blocks, labels):
    path = device.split(".")
    if len(path) < 4 or path[1] != "xdut":
        return path[0]
    block = path[2]
    if re.search(r"\.(rend1|rend2)$", device):
        return f"{block}, res_xhigh_po heads"
    if device.endswith(".rbody"):
        return f"{block}, res_xhigh_po bodies"
    return f"{block}, {labels.get((blocks.get(block), path[3]), path[3])}"


def run(folder, deck, name):
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    vref = re.search(r"^vref_dc_v = (\S+)", result.stdout, re.M)
    if result.returncode or not vref:
        sys.exit(f"noise_budget: ngspice failed on {folder / name}.sp; see {name}.log")
    figures = {}
    for band, (_, _, scale, _) in BANDS.items():
        total, parts = contributions(folder / f"{name}_{band}.txt", "onoise_spectrum" if band == "spot" else "onoise_total")
        figures[band] = (total * scale, parts)
    return float(vref[1]), figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a folder of the noise bench, spec/noise/CORNER")
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args()
    run_deck = (args.run / "run.sp").read_text()
    kit_models = re.search(r"(?m)^\.include (\S*/models_resistors\.spice)$", run_deck)
    if not kit_models:
        sys.exit("noise_budget: the run's deck includes no models_resistors.spice")
    folder = args.run
    # the settings of signoff's own start-up file; without hsa the operating point at ff_hot moves
    # by 0.3 mV
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    blocks, labels = device_labels(folder)
    plain_bodies(Path(kit_models[1]), folder / "models_resistors_plain_body.spice")

    vref, as_signed = run(folder, budget_deck(run_deck, "signoff_models", None), "signoff_models")
    vref_plain, plain = run(folder, budget_deck(run_deck, "plain_bodies", "models_resistors_plain_body.spice"), "plain_bodies")
    print(f"vref_dc_v {vref:.6f} with signoff's bodies, {vref_plain:.6f} with plain bodies")

    for band, (_, _, scale, unit) in BANDS.items():
        without, _ = as_signed[band]
        with_bodies, plain_parts = plain[band]
        bodies = sum(power for (device, _), power in plain_parts.items() if device.endswith("rbody")) ** 0.5 * scale
        print(f"\n{band} ({unit}): {without:.4g} as signed off, {with_bodies:.4g} with the bodies, whose own noise is {bodies:.4g}")
        shares = collections.defaultdict(lambda: [0.0, 0.0])
        for (device, flicker), power in plain_parts.items():
            name = group(device, blocks, labels)
            shares[name][0] += power
            shares[name][1] += power if flicker else 0.0
        total_power = sum(power for power, _ in shares.values())
        print(f"  {'devices, bodies counted':48s} {'noise':>10s}  share  flicker")
        for name, (power, flicker) in sorted(shares.items(), key=lambda item: -item[1][0])[: args.top]:
            print(f"  {name:48s} {power**0.5 * scale:10.4g}  {100 * power / total_power:4.1f}%  {100 * flicker / power:5.1f}%")


if __name__ == "__main__":
    main()
