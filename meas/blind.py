"""Blind window: how close to the gate's opening a supply edge may fall and still leave the sample within
the band, from duty-cycled acquisitions at set leads against references of the same level and edge sign."""
import argparse
import json
import sys

from meas.acquire import holds, on_level, volt_list
from meas.wave import MeasError, at, edges, in_file, midlevel

RESOLUTION = 0.1     # ns: leads are read from the waveforms and grouped to this
SIGNS = ("rise", "fall")


def acquisitions(wave, args):
    """Each opening of the gate after a closing: its level, the last supply edge before it and the held value."""
    t = wave.x
    sample, gate, supply, source = (wave[name] for name in (args.sample, args.gate, args.supply, args.input))
    supply_edges = edges(t, supply, midlevel(supply))
    if not supply_edges:
        raise MeasError("the supply has no edge")
    found = []
    windows, skipped = holds(t, gate)
    for t_open, t_close, hold_end in windows:
        t_read = t_open + args.delay
        if t_read >= hold_end:
            raise MeasError(f"the hold from {t_open:.6g} s ends before the delay")
        before = [(time, kind) for time, kind in supply_edges if time <= t_open]
        if not before:
            raise MeasError(f"no supply edge before the opening at {t_open:.6g} s")
        inside = [time for time, _ in supply_edges if t_open < time <= t_read]
        if inside:
            raise MeasError(f"a supply edge at {inside[0]:.6g} s falls between the opening at {t_open:.6g} s and its reading")
        t_edge, sign = before[-1]
        level = on_level(t, source, t_open, args.levels)
        lead = t_open - t_edge
        found.append(dict(time=t_open, track=t_open - t_close, level=level, sign=sign, lead=lead,
                          lead_ns=round(lead * 1e9 / RESOLUTION) * RESOLUTION,
                          kind="reference" if lead >= args.reference_lead else "sample",
                          held=at(t, sample, t_read)))
    return found, skipped


def errors(found):
    """Each sample's error against the reference of its level and edge sign."""
    references = {}
    for item in (item for item in found if item["kind"] == "reference"):
        key = (item["level"], item["sign"])
        if key in references:
            raise MeasError(f"level {item['level']:g} V, {item['sign']}: more than one reference")
        references[key] = item["held"]
    samples = [item for item in found if item["kind"] == "sample"]
    if not samples:
        raise MeasError("no samples")
    for item in samples:
        key = (item["level"], item["sign"])
        if key not in references:
            raise MeasError(f"level {item['level']:g} V, {item['sign']}: samples but no reference")
        item["error"] = item["held"] - references[key]
    return samples


def window(samples, band):
    """The largest lead at which some sample errs by more than band, with the worst sample there; None if none."""
    failing = [item for item in samples if abs(item["error"]) > band]
    if not failing:
        return None
    lead = max(item["lead_ns"] for item in failing)
    worst = max((item for item in failing if item["lead_ns"] == lead), key=lambda item: abs(item["error"]))
    longest = max(item["lead_ns"] for item in samples)
    return dict(lead_ns=lead, level=worst["level"], sign=worst["sign"], error=worst["error"],
                at_longest=lead == longest)


def measure(wave, args):
    wave.expect_axis("time")
    found, skipped = acquisitions(wave, args)
    samples = errors(found)
    windows = {sign: window([item for item in samples if item["sign"] == sign], args.band) for sign in SIGNS}
    windows["both"] = window(samples, args.band)
    lines = [f"# opening at {time:.6g} s skipped: no closing before it" for time in skipped]
    for item in found:
        error = f" error {item['error'] * 1e3:+.4f} mV" if "error" in item else ""
        lines.append(f"# {item['kind']} at {item['time']:.6g} s level {item['level']:g} V {item['sign']} edge "
                     f"lead {item['lead_ns']:g} ns held {item['held']:.6f} V{error}")
    for sign, found_window in windows.items():
        name = "either edge" if sign == "both" else f"{sign} edges"
        if found_window is None:
            lines.append(f"# {name}: no sample errs by more than {args.band * 1e3:g} mV")
        else:
            bound = "at least " if found_window["at_longest"] else ""
            lines.append(f"# {name}: blind window {bound}{found_window['lead_ns']:g} ns, set by the "
                         f"{found_window['sign']} edge at {found_window['level']:g} V "
                         f"({found_window['error'] * 1e3:+.4f} mV)")
    return lines, found, windows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.blind", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--sample", required=True)
    parser.add_argument("--gate", required=True, help="high while the gate conducts")
    parser.add_argument("--supply", required=True)
    parser.add_argument("--input", required=True)
    parser.add_argument("--levels", type=volt_list, required=True)
    parser.add_argument("--delay", type=float, required=True, help="the held value is read this long after the opening")
    parser.add_argument("--reference-lead", type=float, required=True,
                        help="acquisitions whose supply edge leads the opening by this much or more are references")
    parser.add_argument("--band", type=float, required=True)
    parser.add_argument("--json", help="writes every acquisition and the windows here")
    args = parser.parse_args(argv)
    try:
        lines, found, windows = in_file(args.file, measure, args)
    except MeasError as error:
        print(f"meas.blind: {error}", file=sys.stderr)
        return 1
    figures = {f"blind_window_{sign}_ns": windows[sign] for sign in SIGNS}
    figures["blind_window_ns"] = windows["both"]
    # no sample out of the band: the window is below the shortest lead swept, printed as 0
    print("\n".join(lines + [f"{name} = {0 if item is None else item['lead_ns']:g}" for name, item in figures.items()]))
    if args.json:
        record = dict(file=args.file, band=args.band, delay=args.delay, reference_lead=args.reference_lead,
                      acquisitions=found, windows=windows)
        with open(args.json, "w") as handle:
            json.dump(record, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
