import argparse
import sys

import numpy as np

from . import figures
from .waveform import MeasureError, complex_table, read_table, show


def drift(args):
    table = read_table(args.file, ["temp-sweep", args.signal])
    show("drift_ppm", figures.box_drift_ppm(table["temp-sweep"], table[args.signal]))
    slope = np.polyfit(table["temp-sweep"], table[args.signal], 1)[0]
    show("slope_ppm", slope / table[args.signal].mean() * 1e6)


def settle(args):
    table = read_table(args.file, ["time", args.signal])
    show(args.name, figures.settle_time(table["time"], table[args.signal], args.start, args.band) * 1e6)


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
    worst = 0.0
    for start in args.skew:
        before = figures.level(time, volts, start - args.settled, start)
        worst = max(worst, figures.largest_excursion(time, volts, start, start + args.window, before))
    show("skew_excursion_pct", worst * 100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("drift", help="box drift of a temperature sweep")
    one.add_argument("file")
    one.add_argument("--signal", default="v(vref)")
    one.set_defaults(run=drift)

    one = commands.add_parser("settle", help="settling time into a band around the final value")
    one.add_argument("file")
    one.add_argument("--signal", default="v(vref)")
    one.add_argument("--start", type=float, required=True)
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
    one.add_argument("--window", type=float, default=20e-6)
    one.add_argument("--settled", type=float, default=5e-6)
    one.add_argument("--band", type=float, default=0.01)
    one.set_defaults(run=modes)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (MeasureError, ValueError) as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
