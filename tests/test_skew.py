"""meas.skew on synthetic acquisitions, one a file as benches/skew.spice writes them."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LAGS_NS = (-10, -5, -2, -1, 0, 1, 5, 50)
T_CLOSE, T_OPEN = 1.2e-6, 1.45e-6
PEDESTAL = {1.0: 4e-3, 1.3: 9e-3}   # the gate's charge at the opening, by level
ARGS = ["--sample", "v(cs)", "--gate", "v(phi)", "--pd", "v(pd)", "--input", "v(insrc)", "--levels", "1.0,1.3",
        "--lags=" + ",".join(map(str, LAGS_NS)), "--reference-lag", 40e-9, "--delay", 250e-9, "--name", "skew_err_mv"]


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def acquisition(path, level, lag, error=0.0, dt=0.5e-9, end=1.75e-6, openings=1):
    """One case: Cs tracks IN from the other level, holds it plus the level's pedestal from the opening, and
    moves by error once PD has risen; both edges at the bench's widths (PD 1 ns, the gate 0.5 ns)."""
    t = np.arange(0, end + dt / 2, dt)
    t_pd = T_OPEN + lag
    pd = pwl(t, [(0, 1.8), (0.2e-6, 1.8), (0.2e-6 + 1e-9, 0), (t_pd - 0.5e-9, 0), (t_pd + 0.5e-9, 1.8), (end, 1.8)])
    gate = [(0, 0)]
    for close, opening in [(T_CLOSE, T_OPEN), (1.5e-6, 1.6e-6)][:openings]:
        gate += [(close - 0.25e-9, 0), (close + 0.25e-9, 1.8), (opening - 0.25e-9, 1.8), (opening + 0.25e-9, 0)]
    phi = pwl(t, gate + [(end, 0)])
    other = 2.3 - level
    tracked = level + (other - level) * np.exp(-np.clip(t - T_CLOSE, 0, None) / 20e-9)
    held = np.interp(T_OPEN, t, tracked) + PEDESTAL[level]
    cs = np.where(t < T_CLOSE, other, np.where(t < T_OPEN, tracked, held - 0.5e-3 * (t - T_OPEN) / 1e-6))
    cs = cs + error * np.clip((t - t_pd) / 2e-9, 0, 1)
    columns = {"time": t, "v(insrc)": np.full_like(t, level), "v(pd)": pd, "v(phi)": phi, "v(cs)": cs}
    lines = [" " + "".join(f"{name:<18}" for name in columns)]
    lines += [" " + "".join(f"{v:<18.10e}" for v in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def sweep(folder, errors=None, lags=LAGS_NS, levels=(1.0, 1.3)):
    """errors: {(level, lag_ns): volts}"""
    errors = errors or {}
    return [acquisition(folder / f"skew_{level}_{lag}.txt", level, lag * 1e-9, errors.get((level, lag), 0.0))
            for level in levels for lag in lags]


def run(*args):
    done = subprocess.run([sys.executable, "-m", "meas.skew", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)
    return done.returncode, done.stdout, done.stderr


def per_case(out):
    """{(level, nominal lag in ns): signed error in mV} from the comment lines"""
    found = {}
    for level, lag, error in re.findall(r"^# (\S+) V, PD (\S+) ns after the opening: error (\S+) mV", out, re.M):
        found[(float(level), round(float(lag)))] = float(error)
    return found


def values(out):
    return [float(value) for value in re.findall(r"^skew_err_mv = (\S+)$", out, re.M)]


def test_known_errors_both_signs(tmp_path):
    errors = {(1.0, -10): -115e-3, (1.0, -2): 7.4e-3, (1.3, -5): -48e-3, (1.3, -1): 0.7e-3}
    code, out, err = run(*sweep(tmp_path, errors), *ARGS)
    assert code == 0, err
    found = per_case(out)
    assert len(found) == 14 and len(values(out)) == 14
    for key, mv in found.items():
        assert mv == pytest.approx(errors.get(key, 0.0) * 1e3, abs=1e-4), key
    # magnitudes, so that a row's max judges either sign
    assert max(values(out)) == pytest.approx(115, rel=1e-4)
    assert min(values(out)) >= 0
    assert "# worst: 1 V, PD -10 ns after the opening, -115.0000 mV" in out


@pytest.mark.parametrize("larger", [(1.0, -1), (1.3, -2)])
def test_worst_either_order(tmp_path, larger):
    smaller = (1.3, -2) if larger == (1.0, -1) else (1.0, -1)
    code, out, err = run(*sweep(tmp_path, {larger: -0.8e-3, smaller: 0.5e-3}), *ARGS)
    assert code == 0, err
    assert max(values(out)) == pytest.approx(0.8, abs=1e-4)
    assert re.search(rf"# worst: {larger[0]:g} V, PD {larger[1]:+.3g} ns after the opening, -0.8000 mV", out), out


def test_pedestal_and_droop_cancel(tmp_path):
    # the level's pedestal and the hold's droop are in every case and its reference alike
    code, out, err = run(*sweep(tmp_path), *ARGS)
    assert code == 0, err
    assert max(values(out)) < 1e-4


def test_change_after_the_reading_is_not_seen(tmp_path):
    # an error that lands after PD's rise is read; the reading must follow every PD edge
    files = sweep(tmp_path)
    code, out, err = run(*files, *ARGS[:-4], "--delay", 30e-9, "--name", "skew_err_mv")
    assert code != 0 and "=" not in out and "not before the reading" in err, err


def test_faults(tmp_path):
    files = sweep(tmp_path)
    missing = [path for path in files if not path.endswith("skew_1.3_-2.txt")]
    for these, args, says in [
        (missing, ARGS, "1.3 V has 0 cases with PD -2 ns"),
        (files + [acquisition(tmp_path / "extra.txt", 1.0, 50e-9)], ARGS, "cases with PD +50 ns"),
        (files, [*ARGS[:11], "--reference-lag", 60e-9, *ARGS[13:]], "1 V has cases but no reference"),
        (files, [*ARGS[:8], "--levels", "1.0,1.2", *ARGS[10:]], "on no level"),
        (files, [*ARGS[:5], "v(pdx)", *ARGS[6:]], "v(pdx)"),
        (files + [acquisition(tmp_path / "two.txt", 1.0, 3e-9, openings=2)], ARGS, "2 openings"),
    ]:
        code, out, err = run(*these, *args)
        assert code != 0 and "=" not in out and says in err, (says, err)
    only_references = [path for path in files if "_50." in path]
    code, out, err = run(*only_references, *ARGS[:10], "--lags=50", *ARGS[11:])
    assert code != 0 and "no cases besides the references" in err, err


@pytest.mark.parametrize("case", ["truncated.txt", "garbled.txt", "empty.txt", "step.txt", "missing.txt"])
def test_broken_files(tmp_path, case):
    files = sweep(tmp_path)
    code, out, err = run(*files[:-1], CASES / case, *ARGS)
    assert code != 0 and "=" not in out and case in err, err
