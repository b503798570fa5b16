import math
import re

import numpy as np

from .waveform import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# kit coefficients of the res_xhigh_po body, referred to 25 C (libs.tech/ngspice, and the
# combined set's own model line at a sheet resistance of 2 kOhm)
KIT_TC = {"tc147": (-1.47e-3, 2.7e-6), "tc247": (-2.47e-3, 2.7e-6)}
KIT_TNOM = 25.0


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius, float) + KELVIN) / CHARGE


def subckt_lines(text, name):
    """Lines of one subcircuit's body, continuations joined, comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s[^\n]*\n(.*?)^\.ends", joined)
    if not match:
        raise MeasureError(f"the netlist holds no subcircuit {name}")
    return [line.strip() for line in match[1].splitlines() if line.strip() and not line.lstrip().startswith("*")]


def device(line):
    """Instance name, nodes, model and the rest of a kit subcircuit call."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        return None
    for place, word in enumerate(words[1:], start=1):
        if word.startswith("sky130_fd_pr__"):
            return words[0], words[1:place], word, " ".join(words[place + 1:])
    return None


def core_devices(lines):
    """The core's devices grouped by role, found by their nets (schematic or extraction alike)."""
    groups = {"unit": [], "array": [], "resistors": [], "output_mirror": [], "copy": [], "bias": []}
    on_vg = []
    for line in lines:
        found = device(line)
        if not found:
            continue
        _, nodes, model, _ = found
        if "pnp" in model:
            emitter = nodes[2]
            if emitter == "va":
                groups["unit"].append(found)
            elif emitter == "qb":
                groups["array"].append(found)
        elif "res_" in model:
            groups["resistors"].append(found)
        elif "fet" in model and len(nodes) == 4:
            drain, gate, source, _ = nodes
            if gate == "vg":
                on_vg.append(found)
            elif drain == "vnb" and gate == "vnb" and source == "vss":
                groups["bias"].append(found)
    groups["output_mirror"] = stack(on_vg, "po")
    groups["copy"] = stack(on_vg, "vnb")
    if len(groups["unit"]) != 1:
        raise MeasureError(f"found {len(groups['unit'])} pnps on va where the core has one")
    if not groups["array"]:
        raise MeasureError("found no pnp on qb")
    for name in ("resistors", "output_mirror", "copy", "bias"):
        if not groups[name]:
            raise MeasureError(f"found no device of the group {name} in the core")
    return groups


def stack(devices, end):
    """Devices on vg in series from end up to vdd, each level with its parallel fingers, top first;
    empty where no chain reaches vdd."""
    chain, node = [], end
    while node != "vdd":
        level = [found for found in devices if found[1][0] == node and found not in chain]
        sources = {found[1][2] for found in level}
        if len(sources) != 1:
            return []
        chain = level + chain
        node = sources.pop()
    return chain


def instance(found, prefix, nets):
    """A device line under a new name, its nets renamed through nets (others get the prefix)."""
    name, nodes, model, rest = found
    renamed = [nets.get(node, f"{prefix}_{node}") for node in nodes]
    return f"{name}_{prefix} {' '.join(renamed)} {model} {rest}".rstrip()


def fit_resistor(celsius, ohms, tnom):
    """Resistance at tnom and its first and second order coefficients."""
    step = np.asarray(celsius, float) - tnom
    second, first, at_tnom = np.polyfit(step, np.asarray(ohms, float), 2)
    return at_tnom, first / at_tnom, second / at_tnom


def resistance(fitted, celsius, tnom):
    """A resistor fitted by fit_resistor, at each temperature."""
    at_tnom, first, second = fitted
    step = np.asarray(celsius, float) - tnom
    return at_tnom * (1.0 + first * step + second * step * step)


def fit_vbe(celsius, current, vbe, tnom):
    """VBE = n VT ln(I / IS(T)), IS(T) = IS (T/T0)^xti exp(eg / (n VT) (T/T0 - 1)), by least squares.

    Linear in n, n ln IS, n xti and eg once written out; returns (is, n, xti, eg) and the largest
    residual in volts.
    """
    celsius, current, vbe = (np.asarray(value, float).ravel() for value in (celsius, current, vbe))
    vt = thermal_voltage(celsius)
    ratio = (celsius + KELVIN) / (tnom + KELVIN)
    columns = np.column_stack([vt * np.log(current), -vt, -vt * np.log(ratio), -(ratio - 1.0)])
    solution, *_ = np.linalg.lstsq(columns, vbe, rcond=None)
    n, n_log_is, n_xti, eg = solution
    if n <= 0:
        raise MeasureError(f"the VBE fit gives an ideality of {n:g}")
    residual = np.abs(columns @ solution - vbe).max()
    return (math.exp(n_log_is / n), n, n_xti / n, eg), residual


def at_current(currents, values, target):
    """Values measured at a few currents, read at target by interpolation in ln I."""
    currents = np.asarray(currents, float)
    order = np.argsort(currents)
    if not currents[order[0]] <= target <= currents[order[-1]]:
        raise MeasureError(f"the bias current {target:g} A lies outside the simulated {currents.min():g} to {currents.max():g} A")
    return float(np.interp(math.log(target), np.log(currents[order]), np.asarray(values, float)[order]))


def fit_eta(celsius, dvbe, ratio):
    """The array's VBE difference as eta VT ln(ratio); returns eta and the largest residual."""
    reference = thermal_voltage(celsius) * math.log(ratio)
    dvbe = np.asarray(dvbe, float)
    eta = float(np.dot(dvbe, reference) / np.dot(reference, reference))
    return eta, float(np.abs(eta * reference - dvbe).max())


def kit_coefficients(tc1, tc2, tnom):
    """Coefficients referred to 25 C, referred to tnom and normalised there."""
    shift = tnom - KIT_TNOM
    at_tnom = 1.0 + tc1 * shift + tc2 * shift * shift
    return (tc1 + 2.0 * tc2 * shift) / at_tnom, tc2 / at_tnom


def model_card(name, parameters):
    words = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model {name} bandgap {words}"
