#!/usr/bin/env python3
"""Run the drift deck on the kit's libs.tech/ngspice model set, which keeps the body temperature
coefficient of res_xhigh_po that the sign-off model set drops."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.4, -20), "ff_hot": ("ff", 1.98, 100)}


def per_finger(text):
    """The libs.tech/ngspice set bins a MOS by its whole width, so wide multi-finger devices find no
    model there. Write each as nf copies of one finger instead."""
    joined = re.sub(r"\n\+", " ", text)

    def split(match):
        line = match[0]
        fingers = int(float(re.search(r"\bnf=(\S+)", line)[1]))
        width = float(re.search(r"\bW=(\S+)", line)[1])
        line = re.sub(r"\bW=\S+", f"W={width / fingers:g}", line)
        line = re.sub(r"\bnf=\S+", "nf=1", line)
        return re.sub(r"\bmult=1 m=1\b", f"mult={fingers} m={fingers}", line)

    return re.sub(r"(?m)^X\S+ .*sky130_fd_pr__[np]fet\S* .*\bnf=(?!1\b)\d+.*$", split, joined)


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    if name not in CORNERS:
        sys.exit(f"drift_tc: no corner {name}; there are {', '.join(CORNERS)}")
    process, vdd, temperature = CORNERS[name]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    folder = ROOT / "build" / "drift_tc" / name
    folder.mkdir(parents=True, exist_ok=True)

    deck = (ROOT / "benches" / "drift.sp").read_text().splitlines()
    body = [re.sub(r"^\.include \.\./", f".include {ROOT}/", line) for line in deck[1:] if line.strip().lower() != ".end"]
    netlists = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not netlists:
        sys.exit("drift_tc: no netlists in build/cells; run make netlists")
    copies = []
    for path in netlists:
        copy = folder / path.name
        copy.write_text(per_finger(path.read_text()))
        copies.append(copy)
    lines = [f"* drift at {name} on the libs.tech/ngspice model set",
             f".lib {kit}/libs.tech/ngspice/sky130.lib.spice {process}",
             f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             *(f".include {path}" for path in copies),
             f".param vdd={vdd}", f".temp {temperature}", *body, ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^error", done.stdout + done.stderr):
        sys.exit(f"drift_tc: ngspice failed; see {folder / 'run.log'}")
    for line in done.stdout.splitlines():
        if line.startswith(("vref_27_v", "retried_points")):
            print(line.strip())
    figures = subprocess.run([sys.executable, "-m", "measure", "drift", str(folder / "drift.txt"),
                              "--scale", "temperature", "--signal", "vref"], cwd=ROOT)
    sys.exit(figures.returncode)


if __name__ == "__main__":
    main()
