import csv
import math
import re
from pathlib import Path

from .waveform import MeasureError

GROUPS = ("pair", "load", "core mirrors", "cascodes", "bias copy", "bipolars", "resistors")

# instance name prefixes of each group, by cell; the disable switches and Cc carry no DC error
MEMBERS = {
    "bandgap_amp": (("xmin", "pair"), ("xmload", "load"), ("xmout", "load"), ("xmtail", "bias copy")),
    "bandgap_core": (("xmmir", "core mirrors"), ("xmcas", "cascodes"), ("xmcopy", "bias copy"), ("xmnb", "bias copy"),
                     ("xmcbp", "bias copy"), ("xmcbn", "bias copy"), ("xq", "bipolars"), ("xr", "resistors")),
}

MOS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
PNP = "pnp_05v5_W3p40L3p40"
WINDOW = (160e-6, 200e-6)
# every run powers up from 0 V, because a first operating point of res_xhigh_po can converge far
# off the working point and hold the output there
TRAN = "tran 0.2u 200u 0 0.2u uic"


def coefficients(global_text, bipolar_text):
    """The kit's matching constants: threshold (V um) by MOS model, res_xhigh_po body (um), and the
    W3p40 pnp's IS and BF draws (relative, one device)."""
    constants = {name.lower(): float(value) for name, value in re.findall(r"(?m)^\+\s*(sw_mm_\w+)\s*=\s*([-+.\deE]+)", global_text)}
    found = {}
    for model in MOS:
        key = f"sw_mm_vth0_sky130_fd_pr__{model}"
        if key not in constants:
            raise MeasureError(f"the kit gives no threshold matching constant {key}")
        found[model] = constants[key]
    if "sw_mm_sky130_fd_pr__res_xhigh_po" not in constants:
        raise MeasureError("the kit gives no body matching constant for res_xhigh_po")
    found["res_xhigh_po"] = constants["sw_mm_sky130_fd_pr__res_xhigh_po"]
    block = re.search(rf"(?ims)^\.subckt\s+sky130_fd_pr__{PNP}\b(.*?)^\.ends", bipolar_text)
    if not block:
        raise MeasureError(f"the kit's bipolar models hold no {PNP}")
    for part in ("is", "bf"):
        scale = re.search(rf"mm_{part}\s*=\s*\{{\s*([.\d]+)\s*\*\s*(sw_mm_\w+)", block[1])
        if not scale or scale[2].lower() not in constants:
            raise MeasureError(f"the {PNP} model draws no {part} mismatch that can be read")
        found[f"pnp_{part}"] = float(scale[1]) * constants[scale[2].lower()]
    return found


def threshold_sigma(model, width, length, kit):
    """One-sigma threshold offset in volts of a MOS of the given total width and length in um."""
    sigma = kit[model] / math.sqrt(width * length)
    if model == "nfet_01v8":
        # the kit scales the whole nfet_01v8 shift, its mismatch draw included, by a geometry factor
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return sigma


def resistor_sigma(width, length, kit):
    """One-sigma relative change of a res_xhigh_po body."""
    return kit["res_xhigh_po"] / math.sqrt(width * length)


def group_of(cell, instance):
    for prefix, group in MEMBERS.get(cell, ()):
        if instance.lower().startswith(prefix):
            return group
    return None


def _number(word):
    return float(re.sub(r"(?i)u$", "", word))


def devices(netlist, top):
    """The devices of the budget, as dicts, from the cells' netlist and the top netlist that places them."""
    places = {}
    for match in re.finditer(r"(?im)^(x\w+)\s.*\s(\w+)\s*$", top):
        places.setdefault(match[2].lower(), []).append(match[1].lower())
    found = []
    for cell, body in re.findall(r"(?ims)^\.subckt\s+(\w+)\b.*?$(.*?)^\.ends", netlist):
        cell = cell.lower()
        if cell not in MEMBERS:
            continue
        if len(places.get(cell, [])) != 1:
            raise MeasureError(f"the top netlist places {cell} {len(places.get(cell, []))} times, not once")
        path = f"xdut.{places[cell][0]}"
        for line in re.sub(r"\n\+", " ", body).splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            instance = words[0].lower()
            group = group_of(cell, instance)
            if group is None:
                continue
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise MeasureError(f"{cell} {words[0]}: no kit model")
            model = model[len("sky130_fd_pr__"):]
            values = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}
            if values.get("mult", "1") != "1" or values.get("m", "1") != "1":
                raise MeasureError(f"{cell} {words[0]}: a multiplier draws one mismatch for all its copies")
            device = {"cell": cell, "name": words[0], "group": group, "model": model, "path": f"{path}.{instance}"}
            try:
                if model in MOS:
                    device["w"], device["l"] = _number(values["w"]), _number(values["l"])
                elif model.startswith("res_xhigh_po_"):
                    device["w"] = float(model[len("res_xhigh_po_"):].replace("p", "."))
                    device["l"] = _number(values["l"])
                elif model != PNP:
                    raise MeasureError(f"{cell} {words[0]}: no mismatch rule for {model}")
            except (KeyError, ValueError):
                raise MeasureError(f"{cell} {words[0]}: no readable W and L") from None
            found.append(device)
    missing = [group for group in GROUPS if not any(device["group"] == group for device in found)]
    if missing:
        raise MeasureError(f"no device found in {', '.join(missing)}")
    return found


def offsets(found, kit):
    """One entry for each one-sigma draw of the kit: (label, group, kind, path, sigma)."""
    entries = []
    for device in found:
        label = f"{device['cell'][len('bandgap_'):]}_{device['name'][1:].lower()}"
        if device["model"] in MOS:
            sigma = threshold_sigma(device["model"], device["w"], device["l"], kit)
            entries.append((label, device["group"], f"vth:{device['model']}", device["path"], sigma))
        elif device["model"] == PNP:
            entries.append((f"{label}_is", device["group"], "is", device["path"], kit["pnp_is"]))
            entries.append((f"{label}_bf", device["group"], "bf", device["path"], kit["pnp_bf"]))
        else:
            entries.append((label, device["group"], "body", device["path"], resistor_sigma(device["w"], device["l"], kit)))
    return entries


def _alter(kind, path, sigma):
    """Control lines that apply one offset, and those that take it back. Vectors live in the plot of
    one analysis, so nominal values are kept in shell variables across the run."""
    if kind.startswith("vth:"):
        device = f"@m.{path}.msky130_fd_pr__{kind[4:]}[delvto]"
        return _keep("nominal", device) + [f"alter {device} = $nominal + {sigma:.6e}"], [f"alter {device} = $nominal"]
    if kind == "body":
        # the body is a behavioural source, so its change is added to a head resistor in series
        head = f"@r.{path}.x0.rend1[resistance]"
        return _keep("nominal", head) + [f"alter {head} = $nominal + {sigma:.6e} * $rbody_{_tag(path)}"], [f"alter {head} = $nominal"]
    model = f"{path}:sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model"
    # the kit's IS draw moves is and xti together, and its BF draw bf, ise and vaf
    names = (("is", 1), ("xti", 1)) if kind == "is" else (("bf", 1), ("ise", -1), ("vaf", -1))
    apply, undo = [], []
    for name, sign in names:
        apply += _keep(f"nominal_{name}", f"@{model}[{name}]")
        apply.append(f"altermod {model} {name} = $nominal_{name} * {1 + sign * sigma:.8f}")
        undo.append(f"altermod {model} {name} = $nominal_{name}")
    return apply, undo


def _keep(variable, expression):
    return [f"let value = {expression}", f"set {variable} = \"$&value\""]


def _tag(path):
    return re.sub(r"\W", "_", path)


def deck(bench, header, netlist, top, entries):
    """The budget deck: the mismatch bench's circuit, one nominal run, then one run for each offset."""
    lines = bench.splitlines()
    if not lines or lines[0].startswith("."):
        raise MeasureError("the bench has no title line")
    body, inside = [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif word == ".end" or inside:
            continue
        elif word.startswith(".include") and "bandgap_top" in word:
            body.append(f".include {top}")
        else:
            body.append(line)
    resistors = [path for _, _, kind, path, _ in entries if kind == "body"]
    text = ["* mismatch budget, one-sigma offsets one at a time", f".include {header}", f".include {netlist}", *body,
            ".save v(vref) " + " ".join(f"v({path}.x0.t1) v({path}.x0.t2)" for path in resistors),
            ".control", "set num_threads=1", TRAN,
            f"meas tran vref_nominal avg v(vref) from={WINDOW[0]:g} to={WINDOW[1]:g}", "let last = length(time) - 1"]
    for path in resistors:
        text += _keep(f"rbody_{_tag(path)}", f"(v({path}.x0.t1)[last] - v({path}.x0.t2)[last]) / @b.{path}.x0.brbody[i]")
    for number, (label, _, kind, path, sigma) in enumerate(entries):
        apply, undo = _alter(kind, path, sigma)
        text += [*apply, TRAN, f"meas tran vref_{number} avg v(vref) from={WINDOW[0]:g} to={WINDOW[1]:g}", *undo]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def read_results(text, count):
    """The nominal output and one output for each offset, from the ngspice log."""
    found = dict(re.findall(r"(?m)^(vref_\w+)\s*=\s*(\S+)\s+from=", text))
    failed = re.findall(r"(?im)^.*meas\w*\s.*failed", text)
    if failed:
        raise MeasureError(f"a measure failed: {failed[0].strip()}")
    names = ["vref_nominal", *(f"vref_{number}" for number in range(count))]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing[:3])}")
    try:
        values = [float(found[name]) for name in names]
    except ValueError:
        raise MeasureError("an output value is not a number") from None
    if not all(math.isfinite(value) and 0.3 < value < 0.9 for value in values):
        raise MeasureError("an output lies outside 0.3 to 0.9 V, so a run left the working point")
    return values[0], values[1:]


def write_table(path, nominal, entries, outputs):
    lines = [f"nominal {nominal:.9e}"]
    for (label, group, kind, _, sigma), output in zip(entries, outputs):
        lines.append(f"{label} {group.replace(' ', '_')} {kind} {sigma:.6e} {output:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """(nominal output, [(label, group, sigma, output)]) from a table written by write_table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "nominal":
        raise MeasureError(f"{path}: the first line is not the nominal output")
    rows = []
    try:
        nominal = float(lines[0][1])
        for number, words in enumerate(lines[1:], start=2):
            if len(words) != 5:
                raise MeasureError(f"{path}:{number}: {len(words)} words where a row has 5")
            rows.append((words[0], words[1].replace("_", " "), float(words[3]), float(words[4])))
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not rows:
        raise MeasureError(f"{path}: no offsets")
    unknown = sorted({group for _, group, _, _ in rows} - set(GROUPS))
    if unknown:
        raise MeasureError(f"{path}: unknown group {unknown[0]}")
    return nominal, rows


def shares(nominal, rows):
    """Each group's sigma in % of the nominal output, the root sum of squares, and each group's
    share of the variance in %."""
    if not math.isfinite(nominal) or nominal <= 0:
        raise MeasureError(f"the nominal output is {nominal:g} V")
    variance = dict.fromkeys(GROUPS, 0.0)
    for _, group, _, output in rows:
        if not math.isfinite(output):
            raise MeasureError("an output is not finite")
        variance[group] += ((output - nominal) / nominal * 100) ** 2
    total = sum(variance.values())
    if total <= 0:
        raise MeasureError("no offset moved the output")
    sigma = {group: math.sqrt(value) for group, value in variance.items()}
    return sigma, math.sqrt(total), {group: value / total * 100 for group, value in variance.items()}


def sampled_sigma(values_csv, row="mismatch"):
    """(figure, where) of a row in the values.csv that signoff sim leaves."""
    path = Path(values_csv)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") == row:
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}: the {row} figure is not a number") from None
                if not math.isfinite(value) or value <= 0:
                    raise MeasureError(f"{path}: the {row} figure is {value:g}")
                return value, entry.get("where") or ""
    raise MeasureError(f"{path}: no {row} row")
