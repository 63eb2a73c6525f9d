"""Spot noise densities from a .noise run's spectrum, and a check that the run used the Sparse solver."""
import argparse
import re
import sys

import numpy as np

from meas.psrr import point
from meas.wave import MeasError, in_file

SPARSE = "SPARSE 1.3"


def density_at(f, density, frequency):
    """Interpolated on log-log axes, where a noise spectrum is piecewise close to a power law."""
    if f[0] <= 0 or not f[0] <= frequency <= f[-1]:
        raise MeasError(f"{frequency:.6g} Hz is outside the sweep [{f[0]:.6g}, {f[-1]:.6g}] Hz")
    if np.any(density <= 0):
        raise MeasError(f"a density is not positive at {f[np.argmax(density <= 0)]:.6g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(f), np.log(density))))


def solver_used(log):
    """Every 'Using ... as Direct Linear Solver' line of the log must name Sparse; there must be one."""
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasError(f"{log}: cannot read: {error}") from None
    found = re.findall(r"^Using (.+?) as Direct Linear Solver\s*$", text, re.M)
    if not found:
        raise MeasError(f"{log}: ngspice names no linear solver")
    other = [name for name in found if name != SPARSE]
    if other:
        raise MeasError(f"{log}: ngspice used {other[0]}, not {SPARSE}")
    return len(found)


def measure(wave, args):
    wave.expect_axis("frequency")
    density = np.abs(wave[args.density])
    return [density_at(wave.x, density, frequency) for frequency, _ in args.at]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.noise", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--density", required=True, help="the spectrum's column, in V/sqrt(Hz)")
    parser.add_argument("--log", required=True, help="the run's ngspice log")
    parser.add_argument("--at", type=point, action="append", required=True, metavar="FREQUENCY:NAME")
    parser.add_argument("--scale", type=float, default=1e9, help="printed unit per V/sqrt(Hz)")
    args = parser.parse_intermixed_args(argv)
    try:
        analyses = solver_used(args.log)
        values = in_file(args.file, measure, args)
    except MeasError as error:
        print(f"meas.noise: {error}", file=sys.stderr)
        return 1
    lines = [f"# {args.log}: {SPARSE} in {analyses} analysis(es)"]
    lines += [f"{name} = {value * args.scale:.6g}" for (_, name), value in zip(args.at, values)]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
