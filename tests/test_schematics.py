import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bandgap_core", "bandgap_amp", "bandgap_startup", "vbe_buffer", "mode_drivers"]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"


def symbol_pins(cell):
    text = (ROOT / "cells" / f"{cell}.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+ pinnumber=(\d+)\}", text, re.M)
    return [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_drawn_with_wires(cell):
    text = (ROOT / "cells" / f"{cell}.sch").read_text()
    devices = len(re.findall(r"^C \{sky130_fd_pr/", text, re.M))
    wires = len(re.findall(r"^N ", text, re.M))
    assert devices > 0
    assert wires >= 2 * devices, f"{cell}: {wires} wires for {devices} devices"


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_netlists_in_symbol_pin_order(cell, tmp_path):
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                           "--tcl", "set undo_type memory; set top_is_subckt 1",
                           "-o", str(tmp_path), str(ROOT / "cells" / f"{cell}.sch")],
                          capture_output=True, text=True, timeout=120)
    netlist = tmp_path / f"{cell}.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stderr
    text = netlist.read_text()
    head = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    assert head and head[1].split() == symbol_pins(cell)
    assert not re.search(r"\bnet\d+\b", text), f"{cell}: a net without a name"
