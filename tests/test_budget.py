import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure import budget
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent

GLOBAL = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf = 5.537e-02 ;  PNP BF
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02 ;  PNP IS
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  2K  Ohm-sq Poly resistor
"""

BIPOLAR = """.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
+ mm_bf = {0.45*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
"""

NETLIST = """.subckt bandgap_core vdd vss vg vc va vb vref vnb dis dis_b
XMmira1 ma vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=40 nf=4 mult=1 m=1
XMmira2 pa vg ma vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=40 nf=4 mult=1 m=1
XMcasa va vc pa vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=20 nf=2 mult=1 m=1
XMcopy1 mn vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=10 nf=1 mult=1 m=1
XMcopy2 vnb vg mn vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=10 nf=1 mult=1 m=1
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XRptat vb qb vss sky130_fd_pr__res_xhigh_po_2p85 l=100 mult=1 m=1
XMdg1 vg dis_b dg vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 mult=1 m=1
.ends bandgap_core
.subckt bandgap_amp vdd vss vb va vg vnb
XMload1 nd_mid nd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=10 nf=1 mult=1 m=1
XMload2 nd nd nd_mid vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=10 nf=1 mult=1 m=1
XMout2 vg nd vg_mid vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=10 nf=1 mult=1 m=1
XMina vg va tail vss sky130_fd_pr__nfet_01v8_lvt l=6.5 w=200 nf=20 mult=1 m=1
XMtail1 tail vnb vss vss sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 mult=1 m=1
.ends bandgap_amp
"""

TOP = """.subckt bandgap_top vdd vss vref vbe_pad mode1 mode0
xcore vdd vss vg vc va vb vref vnb dis dis_b bandgap_core
xamp vdd vss vb va vg vnb bandgap_amp
.ends bandgap_top
"""


def kit():
    return budget.coefficients(GLOBAL, BIPOLAR)


def test_threshold_sigma_of_the_core_mirror_and_the_pair():
    assert budget.threshold_sigma("pfet_01v8_lvt", 40, 20, kit()) == pytest.approx(10.89e-3 / math.sqrt(800), rel=1e-6)
    assert budget.threshold_sigma("nfet_01v8_lvt", 200, 6.5, kit()) == pytest.approx(0.1513e-3, rel=1e-3)


def test_nfet_01v8_takes_the_kit_geometry_factor():
    plain = 3.356e-3 / 2
    assert budget.threshold_sigma("nfet_01v8", 1, 4, kit()) == pytest.approx(plain * 1.008 * 1.21 * 1.013, rel=1e-4)


def test_resistor_and_pnp_draws():
    found = kit()
    assert budget.resistor_sigma(2.85, 100, found) == pytest.approx(4.64e-2 / math.sqrt(285), rel=1e-6)
    assert found["pnp_is"] == pytest.approx(0.13 * 1.662e-2)
    assert found["pnp_bf"] == pytest.approx(0.45 * 5.537e-2)


def test_a_missing_coefficient_fails():
    with pytest.raises(MeasureError):
        budget.coefficients(GLOBAL.replace("pfet_01v8_lvt = ", "pfet_01v8_lvt_x = "), BIPOLAR)
    with pytest.raises(MeasureError):
        budget.coefficients(GLOBAL, BIPOLAR.replace("0.13*", ""))


def test_devices_are_grouped_and_the_switches_left_out():
    found = budget.devices(NETLIST, TOP)
    groups = {device["name"]: device["group"] for device in found}
    assert groups == {"XMmira1": "core mirrors", "XMmira2": "core mirrors", "XMcasa": "cascodes", "XMcopy1": "bias copy",
                      "XMcopy2": "bias copy", "XQ1": "bipolars", "XRptat": "resistors", "XMload1": "load", "XMload2": "load",
                      "XMout2": "load", "XMina": "pair", "XMtail1": "bias copy"}
    mirror = next(device for device in found if device["name"] == "XMmira2")
    assert (mirror["w"], mirror["l"], mirror["path"]) == (40, 20, "xdut.xcore.xmmira2")
    assert next(device for device in found if device["name"] == "XRptat")["w"] == 2.85


def test_a_multiplier_or_a_missing_length_fails():
    with pytest.raises(MeasureError):
        budget.devices(NETLIST.replace("l=20 w=40 nf=4 mult=1 m=1", "l=20 w=40 nf=4 mult=1 m=2"), TOP)
    with pytest.raises(MeasureError):
        budget.devices(NETLIST.replace("l=6.5 w=200", "w=200"), TOP)
    with pytest.raises(MeasureError):
        budget.devices(NETLIST, TOP.replace("xamp", "* xamp"))


def test_the_deck_offsets_each_draw_and_takes_it_back():
    entries = budget.offsets(budget.devices(NETLIST, TOP), kit())
    bench = "* mismatch\n.include ../cells/bandgap_top.spice\nxdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top\n.control\ntran 1u 1m\n.endc\n.end\n"
    text = budget.deck(bench, "header.spice", "cells.spice", "/top.spice", entries)
    assert ".include /top.spice" in text and "tran 1u 1m" not in text
    assert text.count("\ntran 0.2u 200u") == len(entries) + 1
    assert "alter @m.xdut.xcore.xmmira1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $nominal + 3.850196e-04" in text
    assert "alter @m.xdut.xamp.xmload2.msky130_fd_pr__pfet_01v8_lvt[delvto] = $nominal + 7.700393e-04" in text
    assert text.count(" 0 0.2u uic\n") == len(entries) + 1
    assert "altermod xdut.xcore.xq1:sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model ise = $nominal_ise * 0.97508350" in text
    assert text.count("alter @r.xdut.xcore.xrptat.x0.rend1[resistance] = $nominal") == 2


def table(tmp_path, rows, nominal="0.6"):
    path = tmp_path / "budget.txt"
    path.write_text(f"nominal {nominal}\n" + "".join(f"{label} {group} vth 1e-3 {output}\n" for label, group, output in rows))
    return path


def test_shares_are_root_sums_of_squares_in_percent(tmp_path):
    path = table(tmp_path, [("a", "pair", 0.6 * 1.003), ("b", "pair", 0.6 * (1 - 0.004)), ("c", "resistors", 0.6 * 1.012)])
    sigma, total, variance = budget.shares(*budget.read_table(path))
    assert sigma["pair"] == pytest.approx(0.5, rel=1e-6)
    assert sigma["resistors"] == pytest.approx(1.2, rel=1e-6)
    assert sigma["load"] == 0
    assert total == pytest.approx(1.3, rel=1e-6)
    assert variance["pair"] == pytest.approx(100 * 0.25 / 1.69, rel=1e-6)


@pytest.mark.parametrize("text", ["", "nominal x\na pair vth 1e-3 0.6\n", "nominal 0.6\n", "nominal 0.6\na pair vth 0.6\n",
                                  "nominal 0.6\na nowhere vth 1e-3 0.6\n", "0.6\na pair vth 1e-3 0.6\n"])
def test_a_garbled_table_fails(tmp_path, text):
    path = tmp_path / "budget.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        budget.read_table(path)


def test_results_need_every_run(tmp_path):
    log = "vref_nominal        =  5.994305e-01 from=  1.6e-04 to=  2.0e-04\nvref_0 = 6.0e-01 from= 1.6e-04 to= 2.0e-04\n"
    assert budget.read_results(log, 1) == (pytest.approx(0.5994305), [pytest.approx(0.6)])
    with pytest.raises(MeasureError):
        budget.read_results(log, 2)
    with pytest.raises(MeasureError):
        budget.read_results(log.replace("6.0e-01", "1.77e+00"), 1)


def run(*args):
    done = subprocess.run([sys.executable, "-m", "measure", *map(str, args)], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def test_table_command_prints_the_sampled_figure_beside(tmp_path):
    path = table(tmp_path, [("a", "core_mirrors", 0.6 * 1.004)])
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\nmismatch,"tt, sigma/mean of 30 samples",0.0041,,schematic\n')
    code, out, _ = run("budget-table", path, "--sampled", values)
    assert code == 0
    assert "0.400" in out and "0.410" in out and "tt, sigma/mean of 30 samples" in out
    code, out, _ = run("spread", values)
    assert code == 0 and "spread_3sigma_pct = 1.23" in out


def test_table_command_fails_without_a_mismatch_row(tmp_path):
    path = table(tmp_path, [("a", "core_mirrors", 0.6 * 1.004)])
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ndrift,tt,30.3,ppm/C,schematic\n")
    code, out, err = run("budget-table", path, "--sampled", values)
    assert code != 0 and err.startswith("measure budget-table:")
    code, out, _ = run("spread", tmp_path / "none.csv")
    assert code != 0 and "spread_3sigma_pct" not in out
