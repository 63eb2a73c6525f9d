"""Acquisition error of a duty-cycled sampling sequence, referred to long-track references."""
import argparse
import sys

from meas.wave import MeasError, at, edges, in_file, midlevel

TOLERANCE = 10e-3  # input to nominal level


def holds(t, gate):
    """Each opening of the gate (high while it conducts) that follows a closing, as (opening, last closing
    before it, end of the hold: the next closing or the data's end); and the openings with no closing
    before them."""
    closings = [time for time, _ in edges(t, gate, midlevel(gate), "rise")]
    found, skipped = [], []
    for t_open, _ in edges(t, gate, midlevel(gate), "fall"):
        before = [time for time in closings if time < t_open]
        if not before:
            skipped.append(t_open)
            continue
        found.append((t_open, before[-1], min([time for time in closings if time > t_open] + [t[-1]])))
    return found, skipped


def on_level(t, source, t_open, levels):
    """The nominal level that the input sits on at t_open, within TOLERANCE."""
    value = at(t, source, t_open)
    level = min(levels, key=lambda nominal: abs(value - nominal))
    if abs(value - level) > TOLERANCE:
        raise MeasError(f"input {value:.6g} V at {t_open:.6g} s is on no level")
    return level


def acquisitions(wave, args):
    t = wave.x
    sample, gate, pd, source = (wave[name] for name in (args.sample, args.gate, args.pd, args.input))
    pd_rises = [time for time, _ in edges(t, pd, midlevel(pd), "rise")]
    found = []
    windows, skipped = holds(t, gate)
    for t_open, t_close, hold_end in windows:
        level = on_level(t, source, t_open, args.levels)
        if t_open + args.delay >= hold_end:
            raise MeasError(f"the hold from {t_open:.6g} s ends before the delay")
        drifts = []
        for t_pd in (time for time in pd_rises if t_open < time < hold_end):
            if t_pd + args.pd_after >= hold_end:
                raise MeasError(f"the hold from {t_open:.6g} s ends before {args.pd_after:.6g} s after PD at {t_pd:.6g} s")
            drifts.append((t_pd, at(t, sample, t_pd + args.pd_after) - at(t, sample, t_pd - args.pd_before)))
        kind = "reference" if t_open - t_close >= args.reference_track else "sample"
        found.append(dict(time=t_open, track=t_open - t_close, level=level, kind=kind,
                          held=at(t, sample, t_open + args.delay), drifts=drifts))
    return found, skipped


def errors(found):
    references = {}
    for item in (item for item in found if item["kind"] == "reference"):
        if item["level"] in references:
            raise MeasError(f"level {item['level']:g} V has more than one reference")
        references[item["level"]] = item["held"]
    samples = [item for item in found if item["kind"] == "sample"]
    if not samples:
        raise MeasError("no samples")
    for item in samples:
        if item["level"] not in references:
            raise MeasError(f"level {item['level']:g} V has samples but no reference")
        item["error"] = item["held"] - references[item["level"]]
    track = max(abs(item["error"]) for item in samples)
    drifts = [abs(change) for item in found for _, change in item["drifts"]]
    if not drifts:
        raise MeasError("no PD rise during any hold")
    return track, max(drifts)


def measure(wave, args):
    wave.expect_axis("time")
    found, skipped = acquisitions(wave, args)
    track, drift = errors(found)
    lines = [f"# opening at {time:.6g} s skipped: no closing before it" for time in skipped]
    for item in found:
        error = f" error {item['error'] * 1e3:+.4f} mV" if "error" in item else ""
        lines.append(f"# {item['kind']} at {item['time']:.6g} s level {item['level']:g} V "
                     f"track {item['track']:.4g} s held {item['held']:.6f} V{error}")
        lines += [f"#   PD at {t_pd:.6g} s drift {change * 1e3:+.4f} mV" for t_pd, change in item["drifts"]]
    return lines, track, drift


def volt_list(text):
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected comma-separated volts, got '{text}'") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.acquire", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--sample", required=True)
    parser.add_argument("--gate", required=True)
    parser.add_argument("--pd", required=True)
    parser.add_argument("--input", required=True)
    parser.add_argument("--levels", type=volt_list, required=True)
    parser.add_argument("--delay", type=float, required=True)
    parser.add_argument("--reference-track", type=float, required=True)
    parser.add_argument("--pd-before", type=float, required=True)
    parser.add_argument("--pd-after", type=float, required=True)
    parser.add_argument("--name", required=True)
    args = parser.parse_args(argv)
    try:
        lines, track, drift = in_file(args.file, measure, args)
    except MeasError as error:
        print(f"meas.acquire: {error}", file=sys.stderr)
        return 1
    figures = {"err_track_mv": track, "err_pd_mv": drift, args.name: max(track, drift)}
    print("\n".join(lines + [f"{name} = {value * 1e3:.6g}" for name, value in figures.items()]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
