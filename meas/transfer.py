"""Static transfer from a DC sweep: gain error, deviation from the best straight line, offset at given levels."""
import argparse
import sys

import numpy as np

from meas.acquire import volt_list
from meas.wave import MeasError, in_file


def transfer(vin, vout, levels, tolerance):
    """The least-squares line through OUT against IN, and OUT - IN at each level."""
    low, high = vin[0], vin[-1]
    for level in levels:
        if not low - tolerance <= level <= high + tolerance:
            raise MeasError(f"level {level:g} V is outside the sweep [{low:.6g}, {high:.6g}] V")
    slope, intercept = np.polyfit(vin, vout, 1)
    deviation = vout - (slope * vin + intercept)
    worst = int(np.argmax(np.abs(deviation)))
    offsets = [float(np.interp(level, vin, vout - vin)) for level in levels]
    return float(slope), float(intercept), float(deviation[worst]), float(vin[worst]), offsets


def measure(wave, args):
    vin, vout = wave[args.input], wave[args.output]
    if len(vin) < args.min_points:
        raise MeasError(f"{len(vin)} points, at least {args.min_points} needed")
    back = np.flatnonzero(np.diff(vin) <= 0)
    if back.size:
        raise MeasError(f"{args.input} does not rise at point {back[0] + 2} ({vin[back[0] + 1]:.6g} V)")
    return len(vin), transfer(vin, vout, args.levels, args.tolerance)


def level_name(level):
    return f"vos_{round(level * 1000):d}_mv"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.transfer", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--input", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--levels", type=volt_list, required=True, help="IN levels for OUT - IN, in V")
    parser.add_argument("--min-points", type=int, default=13)
    parser.add_argument("--tolerance", type=float, default=1e-6, help="how far a level may lie beyond the sweep, in V")
    args = parser.parse_args(argv)
    names = [level_name(level) for level in args.levels]
    if len(set(names)) != len(names):
        parser.error("two levels share a name")
    try:
        points, (slope, intercept, deviation, where, offsets) = in_file(args.file, measure, args)
    except MeasError as error:
        print(f"meas.transfer: {error}", file=sys.stderr)
        return 1
    lines = [
        f"# {args.file}: {points} points",
        f"# best straight line: OUT = {slope:.8f} IN + {intercept * 1e3:.6g} mV",
        f"# largest deviation from it: {deviation * 1e3:+.6g} mV at IN = {where:.6g} V",
        f"gain_error_pct = {(slope - 1) * 100:.6g}",
        f"line_dev_mv = {abs(deviation) * 1e3:.6g}",
    ]
    lines += [f"{name} = {offset * 1e3:.6g}" for name, offset in zip(names, offsets)]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
