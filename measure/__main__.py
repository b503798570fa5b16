import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import budget, figures, model_bench, ngspice
from .waveform import MeasureError, complex_table, read_table, show


def drift(args):
    table = read_table(args.file, [args.scale, args.signal])
    show("drift_ppm", figures.box_drift_ppm(table[args.scale], table[args.signal]))
    slope = np.polyfit(table[args.scale], table[args.signal], 1)[0]
    show("slope_ppm", slope / table[args.signal].mean() * 1e6)


def settle(args):
    table = read_table(args.file, ["time", args.signal])
    time, volts = table["time"], table[args.signal]
    if args.stop is not None:
        if args.stop <= args.start or args.stop > time[-1]:
            raise MeasureError(f"the stop {args.stop:g} s lies outside {args.start:g} to {time[-1]:g} s")
        time, volts = time[time <= args.stop], volts[time <= args.stop]
    show(args.name, figures.settle_time(time, volts, args.start, args.band) * 1e6)


def loop(args):
    voltage = complex_table(args.voltage_run, [args.node, args.current])
    current = complex_table(args.current_run, [args.node, args.current])
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError("the two injection runs have different frequencies")
    gain = figures.tian_loop_gain(voltage[args.node], voltage[args.current], current[args.node], current[args.current])
    margin, dc_gain, crossing = figures.phase_margin(voltage["frequency"], gain)
    show(args.name, margin)
    show("loop_gain_db", dc_gain)
    show("unity_gain_khz", crossing / 1e3)


def modes(args):
    table = read_table(args.file, ["time", args.signal])
    time, volts = table["time"], table[args.signal]
    for entry in args.level:
        name, start, stop = entry.split(":")
        show(name, figures.level(time, volts, float(start), float(stop)))
    recovery_end = args.recovery[1]
    stays = time <= recovery_end
    show("recovery_us", figures.settle_time(time[stays], volts[stays], args.recovery[0], args.band) * 1e6)
    if not args.skew:
        raise MeasureError("no skewed change was named")
    show("skew_excursion_pct", _worst_excursion(time, volts, args.skew, args.window, args.settled) * 100)
    if args.test_change:
        show("test_excursion_pct", _worst_excursion(time, volts, args.test_change, args.test_window, args.settled) * 100)


def _worst_excursion(time, volts, changes, window, settled):
    worst = 0.0
    for start in changes:
        before = figures.level(time, volts, start - settled, start)
        worst = max(worst, figures.largest_excursion(time, volts, start, start + window, before))
    return worst


def _kit_file(header, name):
    for path in re.findall(r"(?m)^\.include\s+\"?([^\"\s]+)", header):
        if Path(path).name == name:
            return Path(path)
    raise MeasureError(f"the header includes no {name}")


def run_budget(args):
    header_path, netlist_path = Path(args.header), Path(args.netlist)
    for path in (header_path, netlist_path, Path(args.bench), Path(args.top)):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    header = header_path.read_text()
    if re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1", header):
        raise MeasureError("the header draws mismatch; the budget runs on the nominal models")
    kit = budget.coefficients(_kit_file(header, "models_global.spice").read_text(), _kit_file(header, "models_bjt.spice").read_text())
    entries = budget.offsets(budget.devices(netlist_path.read_text(), Path(args.top).read_text()), kit)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = budget.deck(Path(args.bench).read_text(), header_path.resolve(), netlist_path.resolve(), Path(args.top).resolve(), entries)
    log = ngspice.run(folder, "budget", text)
    nominal, outputs = budget.read_results(log, len(entries))
    budget.write_table(folder / "budget.txt", nominal, entries, outputs)
    sigma, total, _ = budget.shares(*budget.read_table(folder / "budget.txt"))
    show("vref_nominal_v", nominal)
    for group in budget.GROUPS:
        show(f"{group.replace(' ', '_')}_pct", sigma[group])
    show("rss_pct", total)


def budget_table(args):
    nominal, rows = budget.read_table(args.file)
    sigma, total, variance = budget.shares(nominal, rows)
    print(f"{'group':<22}{'sigma (% of vref)':>18}{'share of variance (%)':>24}")
    for group in budget.GROUPS:
        print(f"{group:<22}{sigma[group]:>18.3f}{variance[group]:>24.1f}")
    print(f"{'root sum of squares':<22}{total:>18.3f}")
    if args.sampled:
        value, where = budget.sampled_sigma(args.sampled)
        print(f"{'mismatch row':<22}{value * 100:>18.3f}   {where}")


def spread(args):
    value, where = budget.sampled_sigma(args.file)
    print(f"mismatch row: {where}")
    show("spread_3sigma_pct", 3 * value * 100)


def run_model(args):
    model_bench.main(args.folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("drift", help="box drift of a temperature sweep")
    one.add_argument("file")
    one.add_argument("--scale", default="temp-sweep")
    one.add_argument("--signal", default="v(vref)")
    one.set_defaults(run=drift)

    one = commands.add_parser("settle", help="settling time into a band around the final value")
    one.add_argument("file")
    one.add_argument("--signal", default="v(vref)")
    one.add_argument("--start", type=float, required=True)
    one.add_argument("--stop", type=float)
    one.add_argument("--band", type=float, default=0.01)
    one.add_argument("--name", default="settle_us")
    one.set_defaults(run=settle)

    one = commands.add_parser("loop", help="phase margin from voltage and current injection at one break")
    one.add_argument("voltage_run")
    one.add_argument("current_run")
    one.add_argument("--node", required=True)
    one.add_argument("--current", required=True)
    one.add_argument("--name", default="phase_margin_deg")
    one.set_defaults(run=loop)

    one = commands.add_parser("modes", help="levels, recovery and skew excursions of a mode sequence")
    one.add_argument("file")
    one.add_argument("--signal", default="v(vref)")
    one.add_argument("--level", action="append", default=[], metavar="NAME:START:STOP")
    one.add_argument("--recovery", type=float, nargs=2, required=True, metavar=("RELEASE", "END"))
    one.add_argument("--skew", type=float, action="append", default=[], metavar="TIME")
    one.add_argument("--test-change", type=float, action="append", default=[], metavar="TIME")
    one.add_argument("--test-window", type=float, default=60e-6)
    one.add_argument("--window", type=float, default=20e-6)
    one.add_argument("--settled", type=float, default=5e-6)
    one.add_argument("--band", type=float, default=0.01)
    one.set_defaults(run=modes)

    one = commands.add_parser("budget", help="output error of one-sigma offsets, one device at a time")
    one.add_argument("--bench", default="benches/mismatch.sp")
    one.add_argument("--top", default="cells/bandgap_top.spice")
    one.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""))
    one.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    one.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/mismatch_budget"))
    one.set_defaults(run=run_budget)

    one = commands.add_parser("budget-table", help="group shares of a budget table beside the sampled figure")
    one.add_argument("file")
    one.add_argument("--sampled", metavar="VALUES_CSV")
    one.set_defaults(run=budget_table)

    one = commands.add_parser("spread", help="3-sigma spread in % of the mismatch row in a values.csv")
    one.add_argument("file")
    one.set_defaults(run=spread)

    one = commands.add_parser("model", help="fit the Verilog-A model from block runs and compare it with the macro")
    one.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    one.set_defaults(run=run_model)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (MeasureError, ValueError) as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
