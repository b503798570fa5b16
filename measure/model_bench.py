import math
import os
import subprocess
from pathlib import Path

import numpy as np

from . import figures, model
from .ngspice import finish, run
from .waveform import MeasureError, read_table, show

ROOT = Path(__file__).resolve().parent.parent
TNOM = 27.0
VDD = 1.8
SWEEP = "-20 100 5"
CURRENTS = [0.25e-6, 0.35e-6, 0.5e-6, 0.7e-6, 1.0e-6, 1.4e-6, 2.0e-6]
RATIO = 8.0

# working voltages of the resistor block, near the core's own
RESISTOR_BIAS = {"va": 0.66, "vb": 0.66, "qb": 0.606, "vref": 0.6}

CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def header(title, environment):
    return [f"* {title}", f".include {environment['header']}", f".include {environment['netlist']}"]


def resistor_deck(environment, groups):
    ports = ["vss", "va", "vb", "qb", "vref"]
    lines = header("model: core resistors against temperature", environment)
    lines += [f".subckt core_resistors {' '.join(ports)}"]
    lines += [model.instance(found, "r", {port: port for port in ports}) for found in groups["resistors"]]
    lines += [".ends core_resistors", "xres 0 va vb qb vref core_resistors"]
    lines += [f"v{node} {node} 0 dc {volts}" for node, volts in RESISTOR_BIAS.items()]
    lines += [CONTROL_HEAD + f"dc temp {SWEEP}",
              "wrdata resistors.txt i(vva) i(vvb) i(vqb) i(vvref)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistors_from(table):
    bias = RESISTOR_BIAS
    drop = bias["vb"] - bias["qb"]
    r_ptat = drop / table["i(vqb)"]
    r_vbe_a = -bias["va"] / table["i(vva)"]
    r_vbe_b = -bias["vb"] / (table["i(vvb)"] + table["i(vqb)"])
    r_out = -bias["vref"] / table["i(vvref)"]
    return {"r_ptat": r_ptat, "r_vbe_a": r_vbe_a, "r_vbe_b": r_vbe_b, "r_out": r_out}


def pnp_deck(environment, groups):
    lines = header("model: unit pnp and the pnp array against temperature at fixed emitter currents", environment)
    saves = []
    for index, current in enumerate(CURRENTS):
        unit, array = f"eu{index}", f"ea{index}"
        lines.append(model.instance(groups["unit"][0], f"u{index}", {"vss": "0", "va": unit}))
        lines += [model.instance(found, f"a{index}", {"vss": "0", "qb": array}) for found in groups["array"]]
        lines += [f"iu{index} 0 {unit} dc {current:g}", f"ia{index} 0 {array} dc {current:g}"]
        saves += [f"v({unit})", f"v({array})"]
    lines += [CONTROL_HEAD + f"dc temp {SWEEP}", f"wrdata pnps.txt {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def amplifier_deck(environment, groups, vbe, branch):
    """The error amplifier with its output held at the core's mirror gate voltage for the branch
    current; a servo on its input difference nulls the output current, so v(vb) - v(va) is the
    offset that the loop settles at."""
    lines = header("model: error amplifier offset at the core's common mode", environment)
    nets = {"vdd": "vdd", "vss": "0", "vg": "vg", "po": "vg", "vnb": "vnb"}
    lines += [model.instance(found, "target", nets) for found in groups["output_mirror"]]
    lines += [model.instance(found, "target", nets) for found in groups["copy"] + groups["bias"]]
    vbe27, slope = vbe
    current, current_slope = branch
    lines += [f"vsupply vdd 0 dc {VDD}",
              f"bcommon va 0 v = {vbe27:.6g} + {slope:.6g} * (temper - {TNOM:g})",
              f"bbranch vg 0 i = {current:.6g} + {current_slope:.6g} * (temper - {TNOM:g})",
              "xamp vdd 0 vb va vg_amp vnb bandgap_amp",
              "vnull vg_amp vg dc 0",
              # a current out of the amplifier raises vg, so the servo lowers vb
              "hservo vb va vnull -1e8",
              f".nodeset v(vb)={vbe27:.4g} v(vg)={VDD - 0.7:.4g}",
              CONTROL_HEAD + f"dc temp {SWEEP}",
              "let offset = v(vb) - v(va)",
              "wrdata amplifier.txt offset i(vnull)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def macro_lines(environment, title, supply):
    lines = header(title, environment)
    lines += [f".include {ROOT / 'cells' / 'bandgap_top.spice'}",
              "xdut vdd 0 vref vbe_pad mode1 mode0 bandgap_top",
              f"vsupply supply 0 dc {supply}", "rsupply supply vdd 1",
              "vmode1 drive1 0 0", "vmode0 drive0 0 0", "rmode1 drive1 mode1 1k", "rmode0 drive0 mode0 1k",
              "cload vref 0 2p", "rpad vbe_pad 0 10meg", "cpad vbe_pad 0 50p",
              # false operating points of res_xhigh_po, as in the drift deck
              ".nodeset v(vref)=0.6 v(xdut.va)=0.65 v(xdut.vb)=0.65 v(xdut.xstartup.sense)=0.68"
              + "".join(f" v(xdut.{node})={{{str(supply).strip('{}')} - 0.06}}"
                        for node in ("xcore.ma", "xcore.mb", "xcore.mo", "xcore.mn", "xcore.mc", "xamp.nd_mid", "xamp.vg_mid"))
              # the start-up released and the mirror gates near their working point
              + f" v(xdut.xstartup.kick)=0 v(xdut.xstartup.det)=0 v(xdut.xstartup.sw)={{{str(supply).strip('{}')}}}"
              + f" v(xdut.vg)={{{str(supply).strip('{}')} - 0.7}} v(xdut.vc)=0.3 v(xdut.vnb)=0.5"]
    return lines


# a point off the working point is solved again from a power-up transient, as in the drift deck:
# a net outside the rails marks a false solution of res_xhigh_po, va apart from vb a loop out of
# regulation, and vref more than 0.2 V from 0.6 V the core's second stable state (va = vb with the
# pnps off); a point still off leaves no table
OFF_WORKING_POINT = " + ".join([f"(abs(v({net}) - const.rail) gt const.rail)" for net in ("xdut.va", "xdut.vb", "xdut.vg", "xdut.vc", "vref", "xdut.xstartup.sense")]
                               + ["(abs(v(xdut.va) - v(xdut.vb)) gt 50e-3)", "(abs(v(vref) - 0.6) gt 0.2)"])


def checked_sweep(setting, values, table):
    """Control lines that solve one checked operating point for each value, set by setting."""
    # gmin stepping first and no source stepping, as in the drift deck
    lines = ["setplot const", "optran 0 1 0 100n 10u 0", f"let sweep = vector({len(values)})"]
    lines += [f"let sweep[{index}] = {value:g}" for index, value in enumerate(values)]
    lines += [f"let sweep_vref = vector({len(values)}) * 0", "let point = 0", "let failed = 0", "let rail = 0",
              "let attempt = 0",
              f"while point < {len(values)}",
              "  let value = sweep[point]",
              f"  {setting} $&value",
              "  let attempt = 0",
              "  repeat 2",
              "    if const.attempt eq 1",
              "      optran 0 0 0 0.2u 150u 0",
              "    end",
              "    op",
              "    optran 0 1 0 100n 10u 0",
              "    let const.rail = v(vdd) / 2",
              f"    let outside = {OFF_WORKING_POINT}",
              "    if outside eq 0",
              "      break",
              "    end",
              "    let const.attempt = const.attempt + 1",
              "  end",
              "  if outside gt 0",
              "    let const.failed = const.failed + 1",
              "  else",
              "    let const.sweep_vref[const.point] = v(vref)",
              "  end",
              "  setplot const",
              "  let point = point + 1",
              "end",
              "setplot new", "let sweep = const.sweep", "let vref = const.sweep_vref", "setscale sweep",
              "if const.failed eq 0", f"  wrdata {table} vref", "end"]
    return lines


# the model's line term is a straight-line fit, which eleven checked points over the supply range
# hold as well as a finer grid; each point is a full operating point of the macro
SUPPLIES = np.round(np.linspace(1.98, 1.40, 11), 3)
# the macro's temperature sweep is split among this many runs, side by side
TRANSISTOR_RUNS = 2


def line_deck(environment):
    lines = macro_lines(environment, "model: output against supply at the corner's temperature", "{vdd}")
    lines += [CONTROL_HEAD.rstrip("\n"), *checked_sweep("alter vsupply dc =", SUPPLIES, "line.txt"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_temperatures():
    start, stop, step = (float(word) for word in SWEEP.split())
    return np.arange(start, stop + step / 2, step)


def transistor_deck(environment, temperatures, table):
    lines = macro_lines(environment, "model: the macro on transistors against temperature at 1.8 V", VDD)
    lines += [CONTROL_HEAD.rstrip("\n"), *checked_sweep("option temp =", temperatures, table), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_deck(osdi, cards):
    lines = ["* model: Verilog-A output against temperature at 1.8 V", f"vsupply vdd 0 dc {VDD}"]
    saves = []
    for name, card in cards.items():
        lines += [card, f"n{name} vdd 0 out_{name} {name}", f"cload_{name} out_{name} 0 2p"]
        saves.append(f"v(out_{name})")
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc temp -20 100 1", f"wrdata model.txt {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def linear(celsius, values):
    slope, at_tnom = np.polyfit(np.asarray(celsius, float) - TNOM, values, 1)
    return at_tnom, slope


def main(folder):
    environment = {"header": os.environ.get("SIGNOFF_HEADER", ""), "netlist": os.environ.get("SIGNOFF_NETLIST", "")}
    for key, path in environment.items():
        if not path or not Path(path).is_file():
            raise MeasureError(f"no {key} file ({path or 'SIGNOFF_' + key.upper() + ' unset'})")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    groups = model.core_devices(model.subckt_lines(Path(environment["netlist"]).read_text(), "bandgap_core"))

    # the macro's sweeps are the longest runs and need nothing fitted, so they run beside the fits:
    # the temperature sweep in interleaved parts, and the supply sweep
    temperatures = sweep_temperatures()
    parts = [f"transistors{index}" for index in range(TRANSISTOR_RUNS)]
    macro_runs = {name: run(folder, name, transistor_deck(environment, temperatures[index::TRANSISTOR_RUNS], f"{name}.txt"),
                            background=True) for index, name in enumerate(parts)}
    macro_runs["line"] = run(folder, "line", line_deck(environment), background=True)
    try:
        parameters = fit(folder, environment, groups, lambda: finish(folder, "line", macro_runs.pop("line")))
        for name in parts:
            finish(folder, name, macro_runs.pop(name))
    except Exception:
        for process in macro_runs.values():
            process.kill()
            process.wait()
        raise
    tables = [read_table(folder / f"{name}.txt", ["sweep", "vref"]) for name in parts]
    order = np.argsort(np.concatenate([table["sweep"] for table in tables]))
    macro = {key: np.concatenate([table[key] for table in tables])[order] for key in ("sweep", "vref")}

    # compile and run the model: fitted, and with the kit's resistor coefficients
    osdi = folder / "bandgap.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "bandgap.va"), "-o", str(osdi)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed: {compiled.stdout}{compiled.stderr}".strip())
    cards = {"fitted": model.model_card("fitted", parameters)}
    for name, (tc1, tc2) in model.KIT_TC.items():
        first, second = model.kit_coefficients(tc1, tc2, TNOM)
        cards[name] = model.model_card(name, {**parameters, "tc1": first, "tc2": second})
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    (folder / f"bandgap_{corner}.mod").write_text(
        f"* bandgap model parameters at {corner}, fitted by python3 -m measure model\n"
        + model.model_card(f"bandgap_{corner}", parameters) + "\n")
    run(folder, "model", model_deck(osdi.name, cards))
    names = ["temp-sweep"] + [f"v(out_{name})" for name in cards]
    sweep = read_table(folder / "model.txt", names)

    fitted = np.interp(macro["sweep"], sweep["temp-sweep"], sweep["v(out_fitted)"])
    error = np.abs(fitted - macro["vref"])
    show("model_error_mv", error.max() * 1e3)
    show("model_error_at_c", float(macro["sweep"][error.argmax()]))
    show("model_vref_v", float(np.interp(TNOM, sweep["temp-sweep"], sweep["v(out_fitted)"])))
    show("model_drift_ppm", figures.box_drift_ppm(sweep["temp-sweep"], sweep["v(out_fitted)"]))
    for name in model.KIT_TC:
        show(f"model_drift_{name}_ppm", figures.box_drift_ppm(sweep["temp-sweep"], sweep[f"v(out_{name})"]))
    show("transistor_drift_ppm", figures.box_drift_ppm(macro["sweep"], macro["vref"]))


def fit(folder, environment, groups, line_finished):
    """Model parameters from the block runs, and the line term from the macro's supply sweep
    once line_finished() has waited for it."""
    run(folder, "resistors", resistor_deck(environment, groups))
    table = read_table(folder / "resistors.txt", ["temp-sweep", "i(vva)", "i(vvb)", "i(vqb)", "i(vvref)"])
    celsius = table["temp-sweep"]
    ohms = resistors_from(table)
    resistors = {name: model.fit_resistor(celsius, values, TNOM) for name, values in ohms.items()}
    scale = sum(values for values in ohms.values()) / sum(resistors[name][0] for name in ohms)
    _, tc1, tc2 = model.fit_resistor(celsius, scale, TNOM)

    run(folder, "pnps", pnp_deck(environment, groups))
    names = [f"v(e{kind}{index})" for index in range(len(CURRENTS)) for kind in "ua"]
    table = read_table(folder / "pnps.txt", ["temp-sweep"] + names)
    celsius = table["temp-sweep"]
    unit = np.array([table[f"v(eu{index})"] for index in range(len(CURRENTS))])
    array = np.array([table[f"v(ea{index})"] for index in range(len(CURRENTS))])

    # the array's VBE difference at the core's own PTAT current, read between the simulated currents
    r_ptat = resistors["r_ptat"]
    ohms_ptat = model.resistance(r_ptat, celsius, TNOM)
    dvbe, bias = [], []
    for column, temperature in enumerate(celsius):
        difference = unit[:, column] - array[:, column]
        current = model.thermal_voltage(temperature) * math.log(RATIO) / ohms_ptat[column]
        for _ in range(3):
            current = model.at_current(CURRENTS, difference, current) / ohms_ptat[column]
        dvbe.append(model.at_current(CURRENTS, difference, current))
        bias.append(current)
    bias = np.array(bias)
    eta, eta_residual = model.fit_eta(celsius, dvbe, RATIO)

    # VBE fitted over the simulated currents that bracket the bias
    near = [index for index, current in enumerate(CURRENTS) if bias.min() / 2 <= current <= bias.max() * 2]
    grid = np.array(CURRENTS)[near][:, None] * np.ones_like(celsius)
    vbe_fit, vbe_residual = model.fit_vbe(np.ones((len(near), 1)) * celsius, grid, unit[near], TNOM)
    vbe_bias = np.array([model.at_current(CURRENTS, unit[:, column], bias[column]) for column in range(len(celsius))])

    # branch current and common mode for the amplifier, from the fitted pieces
    r_vbe = resistors["r_vbe_a"]
    branch = bias + vbe_bias / model.resistance(r_vbe, celsius, TNOM)
    run(folder, "amplifier", amplifier_deck(environment, groups, linear(celsius, vbe_bias), linear(celsius, branch)))
    table = read_table(folder / "amplifier.txt", ["temp-sweep", "offset", "i(vnull)"])
    if np.abs(table["i(vnull)"]).max() > 1e-9:
        raise MeasureError("the amplifier servo left more than 1 nA on its output")
    vos, vos_tc = linear(table["temp-sweep"], table["offset"])

    line_finished()
    table = read_table(folder / "line.txt", ["sweep", "vref"])
    supply, vref = table["sweep"], table["vref"]
    if not (np.all(vref > 0.4) and np.all(vref < 0.8)):
        raise MeasureError(f"the supply sweep left the working point (vref {vref.min():g} to {vref.max():g} V)")
    line = np.polyfit(supply, vref, 1)[0]

    is_, n, xti, eg = vbe_fit
    parameters = {"tnom": TNOM, "is": is_, "n": n, "xti": xti, "eg": eg, "ratio": RATIO, "eta": eta,
                  "r_ptat": r_ptat[0], "r_vbe": r_vbe[0], "r_out": resistors["r_out"][0], "tc1": tc1, "tc2": tc2,
                  "vos": vos, "vos_tc": vos_tc, "line": line, "vdd_nom": VDD}
    show("fit_is_aa", is_ * 1e18)
    show("fit_n", n)
    show("fit_xti", xti)
    show("fit_eg_v", eg)
    show("fit_vbe_residual_uv", vbe_residual * 1e6)
    show("fit_eta", eta)
    show("fit_eta_residual_uv", eta_residual * 1e6)
    show("fit_r_ptat_kohm", r_ptat[0] / 1e3)
    show("fit_r_vbe_kohm", r_vbe[0] / 1e3)
    show("fit_r_out_kohm", resistors["r_out"][0] / 1e3)
    show("fit_vbe_mismatch_ppm", (resistors["r_vbe_b"][0] / r_vbe[0] - 1) * 1e6)
    show("fit_tc1_ppm", tc1 * 1e6)
    show("fit_vos_uv", vos * 1e6)
    show("fit_vos_tc_nv", vos_tc * 1e9)
    show("fit_line_mv_per_v", line * 1e3)
    return parameters
