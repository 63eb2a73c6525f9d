"""Inner nodes outside the rails: the largest of v - VDD and VSS - v over the named nodes and the whole
record, one value a file (0 where every node stays within the rails), with the node, the time and, given
PD and the gate, the case."""
import argparse
import sys

import numpy as np

from meas.wave import MeasError, edges, in_file, midlevel


def node_list(text):
    """LABEL=COLUMN"""
    label, sep, column = text.partition("=")
    if not sep or not label or not column:
        raise argparse.ArgumentTypeError(f"expected LABEL=COLUMN, got '{text}'")
    return label, column


def time_beyond(t, y, level):
    """Time that y, linear between samples, spends above level."""
    a, b, dt = y[:-1] - level, y[1:] - level, np.diff(t)
    both = (a > 0) & (b > 0)
    one = (a > 0) != (b > 0)
    share = np.where(one, np.maximum(a, b) / np.where(one, np.abs(a - b), 1), 0)
    return float(np.sum(dt[both]) + np.sum((dt * share)[one]))


def excursion(wave, args):
    wave.expect_axis("time")
    t, vdd, vss = wave.x, wave[args.vdd], wave[args.vss]
    worst = None
    for label, column in args.node:
        v = wave[column]
        above, below = v - vdd, vss - v
        beyond = np.maximum(above, below)
        i = int(np.argmax(beyond))
        side = "above VDD" if above[i] >= below[i] else "below VSS"
        spent = time_beyond(t, beyond, args.over) if args.over is not None else None
        found = dict(node=label, value=max(float(beyond[i]), 0.0), time=float(t[i]), side=side, spent=spent)
        if worst is None or beyond[i] > worst["peak"]:
            worst = dict(found, peak=float(beyond[i]))
    if args.pd and args.gate:
        falls = edges(t, wave[args.pd], midlevel(wave[args.pd]), "fall")
        closings = edges(t, wave[args.gate], midlevel(wave[args.gate]), "rise")
        if len(falls) != 1 or len(closings) != 1:
            raise MeasError(f"{len(falls)} falls of PD and {len(closings)} closings of the gate, expected one each")
        worst["lead"] = closings[0][0] - falls[0][0]
        if args.sample:
            worst["held"] = float(wave[args.sample][0])
    return worst


def describe(path, item, over):
    case = ""
    if "lead" in item:
        case = f"gate closing {item['lead'] * 1e9:+.1f} ns after PD's fall"
        if "held" in item:
            case += f", Cs at {item['held']:.3f} V before"
        case += ": "
    if item["value"] == 0:
        return f"# {path}: {case}no node beyond the rails (nearest {item['node']}, {-item['peak']:.4f} V inside)"
    spent = "" if item["spent"] is None else f", beyond {over:g} V for {item['spent'] * 1e9:.1f} ns"
    return (f"# {path}: {case}largest excursion {item['node']}, {item['value']:.4f} V {item['side']} "
            f"at {item['time'] * 1e6:.4f} us{spent}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.rails", description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--vdd", required=True)
    parser.add_argument("--vss", required=True)
    parser.add_argument("--node", type=node_list, action="append", required=True, help="LABEL=COLUMN, repeated")
    parser.add_argument("--over", type=float, help="also print the time each worst node spends beyond this")
    parser.add_argument("--pd", help="PD's column, to name the case")
    parser.add_argument("--gate", help="the gate's column (high while it conducts), to name the case")
    parser.add_argument("--sample", help="Cs's column, whose first value names the case")
    parser.add_argument("--name", required=True)
    args = parser.parse_args(argv)
    if bool(args.pd) != bool(args.gate):
        parser.error("--pd and --gate go together")
    try:
        found = [(path, in_file(path, excursion, args)) for path in args.files]
    except MeasError as error:
        print(f"meas.rails: {error}", file=sys.stderr)
        return 1
    lines = [describe(path, item, args.over) for path, item in found]
    path, worst = max(found, key=lambda pair: pair[1]["value"])
    lines.append("# worst " + describe(path, worst, args.over)[2:])
    lines += [f"{args.name} = {item['value']:.6g}" for _, item in found]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
