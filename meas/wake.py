"""Inner nodes and OUT's path after each falling edge of PD: servo overdrive, output kick and excursion."""
import argparse
import sys

import numpy as np

from meas.wave import MeasError, final_value, in_file, lone_edges, span


def after_edge(t, out, vdd, v1r, st, t0, window, final_span, band, hold):
    t_end, final = final_value(t, out, t0, window, final_span)
    tw, error = span(t, out - final, t0, t_end)
    # OUT may start inside the band: the entry that counts follows its first exit, and OUT must then stay
    # inside for hold seconds, so that a swing passing through the band is no entry
    out = np.abs(error) > band
    first = int(np.argmax(out)) if out.any() else 0
    inside = np.concatenate(([False], ~out[first:], [False])).astype(int)
    starts = first + np.flatnonzero(np.diff(inside) == 1)
    ends = first + np.flatnonzero(np.diff(inside) == -1)
    stays = np.append(tw, t_end)[np.minimum(ends, len(tw))] - tw[starts]
    stays[ends >= len(tw)] = t_end - tw[starts[ends >= len(tw)]]
    held = np.flatnonzero(stays >= hold)
    entry = int(starts[held[0]]) if held.size else None
    if entry is None:
        raise MeasError(f"OUT never stays within {band:.3g} V of its final value for {hold:.3g} s "
                        f"after the edge at {t0:.6g} s")
    if tw[entry] > t_end - final_span:
        raise MeasError(f"window too short: OUT first enters the band at {tw[entry]:.6g} s, within the final span")
    _, over = span(t, v1r - vdd, t0, t_end)
    _, tail = span(t, st, t0, t_end)
    return {
        "v1r_over_vdd_v": float(np.max(over)),
        "st_min_v": float(np.min(tail)),
        "out_excursion_v": float(np.max(np.abs(error))),
        "err_after_entry_mv": float(np.max(np.abs(error[entry:]))) * 1e3,
    }


def measure(wave, args):
    wave.expect_axis("time")
    t, trigger = wave.x, wave[args.trigger]
    columns = [wave[name] for name in (args.out, args.vdd, args.v1r, args.st)]
    results = [(t0, after_edge(t, *columns, t0, args.window, args.final_span, args.band, args.hold))
               for t0, _ in lone_edges(t, trigger, "fall", args.window)]
    if not results:
        raise MeasError(f"no falling edge on {args.trigger}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.wake", description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--trigger", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--vdd", required=True)
    parser.add_argument("--v1r", required=True)
    parser.add_argument("--st", required=True)
    parser.add_argument("--window", type=float, required=True)
    parser.add_argument("--final-span", type=float, required=True)
    parser.add_argument("--band", type=float, required=True)
    parser.add_argument("--hold", type=float, required=True)
    args = parser.parse_intermixed_args(argv)
    if not 0 < args.final_span < args.window or args.band <= 0 or not 0 < args.hold < args.final_span:
        parser.error("need 0 < --final-span < --window, --band > 0 and 0 < --hold < --final-span")
    lines = []
    try:
        for path in args.files:
            for t0, figures in in_file(path, measure, args):
                lines.append(f"# {path}: PD falls at {t0:.6g} s")
                lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    except MeasError as error:
        print(f"meas.wake: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
