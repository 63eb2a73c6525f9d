"""PD's rise against the gate's opening: each case's held sample against the case of the same level whose
PD rose last, read at the same delay after the opening."""
import argparse
import sys

from meas.acquire import holds, on_level, volt_list
from meas.wave import MeasError, at, edges, in_file, midlevel


def case(wave, args):
    """One file, one acquisition: its level, PD's lag after the opening and the held value."""
    wave.expect_axis("time")
    t = wave.x
    sample, gate, pd, source = (wave[name] for name in (args.sample, args.gate, args.pd, args.input))
    windows, _ = holds(t, gate)
    if len(windows) != 1:
        raise MeasError(f"{len(windows)} openings after a closing, expected one")
    [(t_open, _, hold_end)] = windows
    rises = [time for time, _ in edges(t, pd, midlevel(pd), "rise")]
    if len(rises) != 1:
        raise MeasError(f"{len(rises)} rises of PD, expected one")
    t_read = t_open + args.delay
    if rises[0] >= t_read:
        raise MeasError(f"PD rises at {rises[0]:.6g} s, not before the reading at {t_read:.6g} s")
    if t_read >= hold_end:
        raise MeasError(f"the hold from {t_open:.6g} s ends before the delay")
    return dict(time=t_open, level=on_level(t, source, t_open, args.levels), lag=rises[0] - t_open,
                held=at(t, sample, t_read))


def check_plan(cases, levels, lags, tolerance=0.4e-9):
    """Every level holds each planned lag exactly once: a case missing from the run is an error."""
    for level in levels:
        found = sorted(item["lag"] for item in cases if item["level"] == level)
        for lag in lags:
            near = [value for value in found if abs(value - lag) <= tolerance]
            if len(near) != 1:
                raise MeasError(f"level {level:g} V has {len(near)} cases with PD {lag * 1e9:+g} ns after the opening, "
                                f"expected one")
        if len(found) != len(lags):
            raise MeasError(f"level {level:g} V has {len(found)} cases, expected {len(lags)}")


def errors(cases, reference_lag):
    """Each case whose PD rose less than reference_lag after its opening, against its level's reference."""
    references = {}
    for item in (item for item in cases if item["lag"] >= reference_lag):
        if item["level"] in references:
            raise MeasError(f"level {item['level']:g} V has more than one reference")
        references[item["level"]] = item
    samples = [item for item in cases if item["lag"] < reference_lag]
    if not samples:
        raise MeasError("no cases besides the references")
    for item in samples:
        if item["level"] not in references:
            raise MeasError(f"level {item['level']:g} V has cases but no reference")
        item["error"] = item["held"] - references[item["level"]]["held"]
    return references, samples


def ns_list(text):
    try:
        return [float(value) * 1e-9 for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected comma-separated ns, got '{text}'") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.skew", description=__doc__)
    parser.add_argument("files", nargs="+", help="one acquisition a file")
    parser.add_argument("--sample", required=True)
    parser.add_argument("--gate", required=True, help="high while the gate conducts")
    parser.add_argument("--pd", required=True)
    parser.add_argument("--input", required=True)
    parser.add_argument("--levels", type=volt_list, required=True)
    parser.add_argument("--delay", type=float, required=True, help="the held value is read this long after the opening")
    parser.add_argument("--reference-lag", type=float, required=True,
                        help="a case whose PD rises this long or longer after the opening is its level's reference")
    parser.add_argument("--lags", type=ns_list, required=True,
                        help="ns: the lags of PD's rise after the opening that each level must hold, within 0.4 ns")
    parser.add_argument("--name", required=True)
    args = parser.parse_args(argv)
    if args.delay <= 0:
        parser.error("need --delay > 0")
    try:
        cases = []
        for path in args.files:
            item = in_file(path, case, args)
            item["path"] = path
            cases.append(item)
        check_plan(cases, args.levels, args.lags)
        references, samples = errors(cases, args.reference_lag)
    except MeasError as error:
        print(f"meas.skew: {error}", file=sys.stderr)
        return 1
    lines = [f"# reference at {level:g} V: PD {item['lag'] * 1e9:+.3g} ns after the opening, held "
             f"{item['held']:.6f} V ({item['path']})" for level, item in sorted(references.items())]
    samples.sort(key=lambda item: (item["level"], item["lag"]))
    for item in samples:
        lines.append(f"# {item['level']:g} V, PD {item['lag'] * 1e9:+.3g} ns after the opening: "
                     f"error {item['error'] * 1e3:+.4f} mV ({item['path']})")
    worst = max(samples, key=lambda item: abs(item["error"]))
    lines.append(f"# worst: {worst['level']:g} V, PD {worst['lag'] * 1e9:+.3g} ns after the opening, "
                 f"{worst['error'] * 1e3:+.4f} mV")
    # the magnitude, one value a case, so that a row's max judges either sign
    lines += [f"{args.name} = {abs(item['error']) * 1e3:.6g}" for item in samples]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
