"""Power-supply rejection from an AC run with the AC source on the supply."""
import argparse
import sys

import numpy as np

from meas.wave import MeasError, in_file


def psrr_db(f, output, supply, frequency):
    if not f[0] <= frequency <= f[-1] or f[0] <= 0:
        raise MeasError(f"{frequency:.6g} Hz is outside the sweep [{f[0]:.6g}, {f[-1]:.6g}] Hz")
    i = min(max(int(np.searchsorted(f, frequency)), 1), len(f) - 1)
    pair = [i - 1, i]
    out, sup = np.abs(output[pair]), np.abs(supply[pair])
    if np.any(sup == 0) or np.any(out == 0):
        raise MeasError(f"zero magnitude near {frequency:.6g} Hz")
    db = -20 * np.log10(out / sup)
    if f[i] == f[i - 1]:
        return float(db[1])
    weight = np.log10(frequency / f[i - 1]) / np.log10(f[i] / f[i - 1])
    return float(db[0] + weight * (db[1] - db[0]))


def measure(wave, args):
    wave.expect_axis("frequency")
    output, supply = wave[args.output], wave[args.supply]
    return [psrr_db(wave.x, output, supply, frequency) for frequency, _ in args.at]


def point(text):
    frequency, sep, name = text.partition(":")
    try:
        value = float(frequency)
    except ValueError:
        value = 0.0
    if not sep or not name or "=" in name or value <= 0:
        raise argparse.ArgumentTypeError(f"expected FREQUENCY:NAME, got '{text}'")
    return value, name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.psrr", description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--output", required=True)
    parser.add_argument("--supply", required=True)
    parser.add_argument("--at", type=point, action="append", required=True, metavar="FREQUENCY:NAME")
    args = parser.parse_intermixed_args(argv)
    lines, table = [], []
    try:
        for path in args.files:
            values = in_file(path, measure, args)
            lines += [f"# {path}: {name} {value:.6g} dB" for (_, name), value in zip(args.at, values)]
            table.append(values)
    except MeasError as error:
        print(f"meas.psrr: {error}", file=sys.stderr)
        return 1
    worst = np.min(table, axis=0)
    print("\n".join(lines + [f"{name} = {value:.6g}" for (_, name), value in zip(args.at, worst)]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
