"""The held sample's drop through the SAR's open gate: Cs against its value just after the opening, at set
times after PD's rise and after the opening, its droop rate, and when it first leaves the band."""
import argparse
import json
import sys

import numpy as np

from meas.acquire import holds, on_level, volt_list
from meas.wave import MeasError, at, edges, in_file, midlevel, span

LAG_TOLERANCE = 5e-9  # measured PD lag to its order's nominal


def order_list(text):
    """NAME=LAG,NAME=LAG: the orders by PD's nominal lag after the opening"""
    orders = {}
    for item in text.split(","):
        name, sep, lag = item.partition("=")
        try:
            orders[name] = float(lag)
        except ValueError:
            raise argparse.ArgumentTypeError(f"expected NAME=SECONDS, got '{item}'") from None
        if not sep or not name.isidentifier():
            raise argparse.ArgumentTypeError(f"expected NAME=SECONDS, got '{item}'")
    return orders


def time_list(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected comma-separated seconds, got '{text}'") from None


def label(seconds):
    """500ns, 1us, 2us"""
    return f"{seconds * 1e6:g}us" if seconds >= 1e-6 else f"{seconds * 1e9:g}ns"


def case(wave, args):
    wave.expect_axis("time")
    t = wave.x
    sample, gate, pd, source = (wave[name] for name in (args.sample, args.gate, args.pd, args.input))
    windows, _ = holds(t, gate)
    if len(windows) != 1:
        raise MeasError(f"{len(windows)} openings after a closing, expected one")
    [(t_open, _, hold_end)] = windows
    rises = [time for time, _ in edges(t, pd, midlevel(pd), "rise") if time > t_open]
    if len(rises) != 1:
        raise MeasError(f"{len(rises)} rises of PD after the opening at {t_open:.6g} s, expected one")
    t_pd = rises[0]
    lag = t_pd - t_open
    near = [name for name, nominal in args.orders.items() if abs(lag - nominal) <= LAG_TOLERANCE]
    if len(near) != 1:
        raise MeasError(f"PD rises {lag * 1e9:.4g} ns after the opening, on no order of {args.orders}")
    t_ref = t_open + args.reference
    if t_ref >= t_pd:
        raise MeasError(f"the reference at {t_ref:.6g} s is not before PD's rise at {t_pd:.6g} s")
    last = max([t_pd + after for after in args.after] + [t_open + args.conversion, t_pd + args.rate_to])
    if last > hold_end:
        raise MeasError(f"the hold from {t_open:.6g} s ends at {hold_end:.6g} s, before {last:.6g} s")
    ref = at(t, sample, t_ref)
    drop = {label(after): ref - at(t, sample, t_pd + after) for after in args.after}
    # droop rate: least-squares slope of Cs from rate_from to rate_to after PD's rise
    ts, ys = span(t, sample, t_pd + args.rate_from, t_pd + args.rate_to)
    rate = -float(np.polyfit(ts - ts[0], ys, 1)[0])
    # the first time after the reference that Cs leaves the band around it, within the hold
    tw, yw = span(t, sample, t_ref, hold_end)
    outside = np.flatnonzero(np.abs(yw - ref) > args.band)
    leaves = None
    if outside.size:
        i = int(outside[0])
        edge = ref + np.sign(yw[i] - ref) * args.band
        leaves = float(tw[i - 1] + (tw[i] - tw[i - 1]) * (edge - yw[i - 1]) / (yw[i] - yw[i - 1])) - t_open
    return dict(order=near[0], level=on_level(t, source, t_open, args.levels), t_open=t_open, lag=lag, held=ref,
                drop=drop, conversion=ref - at(t, sample, t_open + args.conversion), rate=rate,
                leaves=leaves, record=hold_end - t_open, end_drop=ref - float(yw[-1]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.hold", description=__doc__)
    parser.add_argument("files", nargs="+", help="one hold a file")
    parser.add_argument("--sample", required=True)
    parser.add_argument("--gate", required=True, help="high while the gate conducts")
    parser.add_argument("--pd", required=True)
    parser.add_argument("--input", required=True)
    parser.add_argument("--levels", type=volt_list, required=True)
    parser.add_argument("--orders", type=order_list, required=True, help="NAME=LAG,...: PD's nominal lag after the opening")
    parser.add_argument("--reference", type=float, required=True, help="Cs is referred to its value this long after the opening")
    parser.add_argument("--after", type=time_list, required=True, help="drops this long after PD's rise")
    parser.add_argument("--conversion", type=float, required=True, help="and this long after the opening")
    parser.add_argument("--rate-from", type=float, required=True, help="droop rate fitted from this long after PD's rise")
    parser.add_argument("--rate-to", type=float, required=True)
    parser.add_argument("--band", type=float, required=True, help="the longest hold keeps Cs within this")
    parser.add_argument("--json", help="writes every case here")
    args = parser.parse_args(argv)
    if not 0 <= args.rate_from < args.rate_to or args.band <= 0 or args.reference <= 0:
        parser.error("need 0 <= --rate-from < --rate-to, --band > 0 and --reference > 0")
    try:
        cases = []
        for path in args.files:
            item = in_file(path, case, args)
            item["path"] = path
            cases.append(item)
        seen = [(item["order"], item["level"]) for item in cases]
        for order in args.orders:
            for level in args.levels:
                if seen.count((order, level)) != 1:
                    raise MeasError(f"{seen.count((order, level))} cases of order {order} at {level:g} V, expected one")
    except MeasError as error:
        print(f"meas.hold: {error}", file=sys.stderr)
        return 1
    lines = []
    for item in sorted(cases, key=lambda item: (list(args.orders).index(item["order"]), item["level"])):
        leaves = ("stays within the band to the record's end" if item["leaves"] is None
                  else f"leaves the band {item['leaves'] * 1e6:.4g} us after the opening")
        lines.append(f"# {item['order']}, {item['level']:g} V: PD {item['lag'] * 1e9:.4g} ns after the opening, "
                     f"held {item['held']:.6f} V, droop {item['rate'] * 1e-3:.4g} mV/us; {leaves} ({item['path']})")
        lines += [f"{item['order']}_pd_{name}_mv = {value * 1e3:.6g}" for name, value in item["drop"].items()]
        lines.append(f"{item['order']}_open_{label(args.conversion)}_mv = {item['conversion'] * 1e3:.6g}")
        lines.append(f"{item['order']}_rate_mv_us = {item['rate'] * 1e-3:.6g}")
    print("\n".join(lines))
    if args.json:
        record = dict(band=args.band, reference=args.reference, after=args.after, conversion=args.conversion,
                      rate_from=args.rate_from, rate_to=args.rate_to, orders=args.orders, cases=cases)
        with open(args.json, "w") as handle:
            json.dump(record, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
