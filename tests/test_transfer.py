import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

LEVELS = ["--levels", "1.0,1.15,1.3"]


def write(path, columns):
    """ngspice wrdata layout, at numdgt = 10 as signoff sets it"""
    lines = [" " + "".join(f"{name:<18}" for name in columns)]
    lines += [" " + "".join(f"{v:<18.10e}" for v in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(*args):
    done = subprocess.run([sys.executable, "-m", "meas.transfer", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)
    return done.returncode, done.stdout, done.stderr


def succeeds(path, *args):
    code, out, err = run(path, *args)
    assert code == 0, err
    found = {}
    for line in out.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            assert name not in found
            found[name] = float(value)
    return found, out


def fails(path, *args, says=""):
    code, out, err = run(path, *args)
    assert code != 0
    assert "=" not in out
    assert str(path) in err and says in err, err
ARGS = ["--input", "v(in)", "--output", "v(out)", *LEVELS]


def sweep(path, out_of_in, points=31, low=1.0, high=1.3):
    """A DC sweep as the transfer bench writes it: the source, the IN pin (a little below it) and OUT."""
    source = np.linspace(low, high, points)
    vin = source - 2e-10
    return write(path, {"v-sweep": source, "v(in)": vin, "v(out)": vin + out_of_in(vin)})


def transfer(path, *extra):
    found, out = succeeds(path, *ARGS, *extra)
    assert list(found) == ["gain_error_pct", "line_dev_mv", "vos_1000_mv", "vos_1150_mv", "vos_1300_mv"]
    return found, out


@pytest.mark.parametrize("gain, offset", [(-0.002, 3.5e-3), (0.003, -1.2e-3)])
def test_straight_line(tmp_path, gain, offset):
    found, _ = transfer(sweep(tmp_path / "t.txt", lambda vin: gain * vin + offset))
    assert found["gain_error_pct"] == pytest.approx(gain * 100, abs=1e-4)
    assert found["line_dev_mv"] == pytest.approx(0, abs=1e-5)
    for name, level in (("vos_1000_mv", 1.0), ("vos_1150_mv", 1.15), ("vos_1300_mv", 1.3)):
        assert found[name] == pytest.approx((gain * level + offset) * 1e3, abs=1e-4)


@pytest.mark.parametrize("bow", [0.04, -0.04])
def test_bow(tmp_path, bow):
    """A parabola about mid-range: the least-squares line is flat at its mean, the ends deviate most."""
    found, out = transfer(sweep(tmp_path / "t.txt", lambda vin: 1e-3 + bow * (vin - 1.15) ** 2))
    x = np.linspace(-0.15, 0.15, 31)
    end = bow * (0.15 ** 2 - np.mean(x ** 2)) * 1e3
    assert abs(end) == pytest.approx(0.58, rel=1e-6)  # 58/90 of the bow's 0.9 mV at the ends, on 31 points
    assert found["line_dev_mv"] == pytest.approx(abs(end), rel=1e-3)
    assert found["gain_error_pct"] == pytest.approx(0, abs=1e-4)
    assert found["vos_1150_mv"] == pytest.approx(1.0, abs=1e-4)
    assert found["vos_1000_mv"] == pytest.approx(1.0 + bow * 0.15 ** 2 * 1e3, abs=1e-4)
    assert found["vos_1300_mv"] == pytest.approx(1.0 + bow * 0.15 ** 2 * 1e3, abs=1e-4)
    assert f"{end:+.4f}"[:5] in out  # the signed deviation in the comment


def test_offset_between_points(tmp_path):
    """13 points, 25 mV apart: 1.15 V falls on a point, and a level between points is interpolated."""
    path = sweep(tmp_path / "t.txt", lambda vin: -0.001 * vin + 2e-3, points=13)
    found, _ = succeeds(path, *ARGS[:4], "--levels", "1.0,1.16,1.3")
    assert found["vos_1160_mv"] == pytest.approx(2.0 - 1.16, abs=1e-4)


def test_transfer_faults(tmp_path):
    path = sweep(tmp_path / "t.txt", lambda vin: 1e-3 + 0 * vin)
    fails(path, *ARGS[:4], "--levels", "0.9,1.15", says="outside the sweep")
    fails(path, *ARGS[:4], "--levels", "1.0,1.31", says="outside the sweep")
    fails(path, "--input", "v(inp)", *ARGS[2:], says="v(inp)")
    fails(path, *ARGS[:2], "--output", "v(cs)", *LEVELS, says="v(cs)")
    short = sweep(tmp_path / "short.txt", lambda vin: 1e-3 + 0 * vin, points=12)
    fails(short, *ARGS, says="12 points")
    cut = sweep(tmp_path / "cut.txt", lambda vin: 1e-3 + 0 * vin, points=31, high=1.2)  # a sweep that stopped early
    fails(cut, *ARGS, says="1.3 V is outside")
    source = np.linspace(1.0, 1.3, 31)
    vin = source.copy()
    vin[[10, 11]] = vin[[11, 10]]
    garbled = write(tmp_path / "order.txt", {"v-sweep": source, "v(in)": vin, "v(out)": vin})
    fails(garbled, *ARGS, says="does not rise at point 12")


def test_transfer_missing_file(tmp_path):
    fails(tmp_path / "none.txt", *ARGS, says="cannot read")


@pytest.mark.parametrize("case", ["empty.txt", "truncated.txt", "cut_number.txt", "short_row.txt", "garbled.txt",
                                  "backwards.txt", "one_row.txt"])
def test_transfer_broken_files(case):
    fails(CASES / case, *ARGS)


def test_truncated_sweep(tmp_path):
    path = sweep(tmp_path / "t.txt", lambda vin: 1e-3 + 0 * vin)
    lines = open(path).read().splitlines(keepends=True)
    cut = tmp_path / "cut.txt"
    cut.write_text("".join(lines[:20]) + lines[20][:30])  # ends mid-row, with no end of line
    fails(cut, *ARGS, says="cut short")
