import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLES = sorted((ROOT / "cells").glob("*.devices"))


@pytest.mark.parametrize("table", TABLES, ids=[table.stem for table in TABLES])
def test_committed_schematic_is_the_generated_one(table, tmp_path):
    copy = tmp_path / table.name
    copy.write_text(table.read_text())
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "schematic.py"), str(copy)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for suffix in (".sch", ".sym"):
        assert copy.with_suffix(suffix).read_text() == table.with_suffix(suffix).read_text(), f"{table.stem}{suffix} differs from its table"


def test_generator_refuses_a_device_with_a_missing_pin(tmp_path):
    table = tmp_path / "broken.devices"
    table.write_text("port inout vdd\nM1 nfet_01v8 W=1 L=1 | D=a G=b S=vdd | no body\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "schematic.py"), str(table)], capture_output=True, text=True)
    assert done.returncode != 0 and "joins" in done.stderr


def test_generator_refuses_a_device_without_a_reason(tmp_path):
    table = tmp_path / "broken.devices"
    table.write_text("port inout vdd\nM1 nfet_01v8 W=1 L=1 | D=a G=b S=vdd B=vdd\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "schematic.py"), str(table)], capture_output=True, text=True)
    assert done.returncode != 0
