"""Settling time from trigger edges to the last exit from a band around the final value."""
import argparse
import sys

import numpy as np

from meas.wave import MeasError, final_value, in_file, lone_edges, span

UNITS = {1.0: "s", 1e3: "ms", 1e6: "us", 1e9: "ns", 1e12: "ps"}
# the step and wake benches' settings, for the Python that measures as they do (model bench, plots);
# signoff/sardriverbuffer.toml passes the same on the command line (tests/test_meas.py compares them)
BENCH = dict(window=1.4e-6, final_span=100e-9, band=0.9e-3)


def settle_time(t, y, t0, window, final_span, band):
    t_end, final = final_value(t, y, t0, window, final_span)
    tw, yw = span(t, y, t0, t_end)
    outside = np.flatnonzero(np.abs(yw - final) > band)
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    if i == len(tw) - 1:
        exit_time = tw[i]
    else:
        edge = final + np.sign(yw[i] - final) * band  # yw[i + 1] is inside
        exit_time = tw[i] + (tw[i + 1] - tw[i]) * (edge - yw[i]) / (yw[i + 1] - yw[i])
    if exit_time > t_end - final_span:
        raise MeasError(f"window too short: the edge at {t0:.6g} s leaves the band at {exit_time:.6g} s, "
                        f"within the final span")
    return exit_time - t0


def measure(wave, args):
    wave.expect_axis("time")
    t, trigger, signal = wave.x, wave[args.trigger], wave[args.signal]
    results = [(t0, kind, settle_time(t, signal, t0, args.window, args.final_span, args.band))
               for t0, kind in lone_edges(t, trigger, args.edges, args.window)]
    if not results:
        raise MeasError(f"no {args.edges} edge on {args.trigger}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.settle", description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--trigger", required=True)
    parser.add_argument("--signal", required=True)
    parser.add_argument("--edges", choices=("both", "rise", "fall"), default="both")
    parser.add_argument("--window", type=float, required=True)
    parser.add_argument("--final-span", type=float, required=True)
    parser.add_argument("--band", type=float, required=True)
    parser.add_argument("--name", required=True)
    parser.add_argument("--scale", type=float, default=1.0)
    args = parser.parse_intermixed_args(argv)
    if not 0 < args.final_span < args.window or args.band <= 0:
        parser.error("need 0 < --final-span < --window and --band > 0")
    unit = UNITS.get(args.scale, f"x {args.scale:g} s")
    lines, worst = [], []
    try:
        for path in args.files:
            results = in_file(path, measure, args)
            lines.append(f"# {path}")
            lines += [f"# edge {kind} at {t0:.6g} s: {time * args.scale:.6g} {unit}" for t0, kind, time in results]
            worst += [time for _, _, time in results]
    except MeasError as error:
        print(f"meas.settle: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + [f"{args.name} = {max(worst) * args.scale:.6g}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
