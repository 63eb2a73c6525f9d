import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPOTS = ["--at", "1e3:noise_1k_nv", "--at", "1e6:noise_1m_nv", "--at", "1e7:noise_10m_nv"]
SPARSE_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n"


def spectrum(path, density, start=1e3, stop=1e9, per_decade=20):
    """A .noise density as the noise bench writes it, on ngspice's log grid."""
    decades = np.log10(stop / start)
    f = start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)
    lines = [" frequency         onoise_spectrum  "]
    lines += [f" {x:.10e}  {y:.10e} " for x, y in zip(f, density(f))]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def flicker_and_white(f, corner=300e3, white=15e-9, pole=60e6):
    """1/f below the corner, white above, one pole at the loop's bandwidth"""
    return white * np.sqrt(1 + corner / f) / np.sqrt(1 + (f / pole) ** 2)


def log(path, text=SPARSE_LOG):
    path.write_text(text)
    return str(path)


def run(*args):
    done = subprocess.run([sys.executable, "-m", "meas.noise", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)
    return done.returncode, done.stdout, done.stderr


def succeeds(*args):
    code, out, err = run(*args)
    assert code == 0, err
    found = {}
    for line in out.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def fails(*args, says=""):
    code, out, err = run(*args)
    assert code != 0
    assert "=" not in out
    assert says in err, err
    return err


def test_spot_densities(tmp_path):
    path = spectrum(tmp_path / "noise.txt", flicker_and_white)
    found = succeeds(path, "--density", "onoise_spectrum", "--log", log(tmp_path / "run.log"), *SPOTS)
    assert list(found) == ["noise_1k_nv", "noise_1m_nv", "noise_10m_nv"]
    for name, f in (("noise_1k_nv", 1e3), ("noise_1m_nv", 1e6), ("noise_10m_nv", 1e7)):
        assert found[name] == pytest.approx(flicker_and_white(f) * 1e9, rel=1e-3)
    assert found["noise_1k_nv"] == pytest.approx(260, rel=0.01)


def test_between_points_on_a_power_law(tmp_path):
    """1/sqrt(f) is a straight line on log-log axes, so the interpolation is exact between coarse points."""
    path = spectrum(tmp_path / "noise.txt", lambda f: 1e-6 / np.sqrt(f), per_decade=2)
    found = succeeds(path, "--density", "onoise_spectrum", "--log", log(tmp_path / "run.log"),
                     "--at", "2e4:a_nv", "--at", "7e7:b_nv")
    assert found["a_nv"] == pytest.approx(1e3 / np.sqrt(2e4), rel=1e-5)
    assert found["b_nv"] == pytest.approx(1e3 / np.sqrt(7e7), rel=1e-5)
    found = succeeds(path, "--density", "onoise_spectrum", "--log", log(tmp_path / "run.log"),
                     "--at", "2e4:a_uv", "--scale", 1e6)
    assert found["a_uv"] == pytest.approx(1 / np.sqrt(2e4), rel=1e-5)


@pytest.mark.parametrize("text, says", [
    (SPARSE_LOG.replace("SPARSE 1.3", "KLU"), "used KLU"),
    (SPARSE_LOG + "Using KLU as Direct Linear Solver\n", "used KLU"),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "names no linear solver"),
    ("", "names no linear solver"),
])
def test_solver_must_be_sparse(tmp_path, text, says):
    path = spectrum(tmp_path / "noise.txt", flicker_and_white)
    fails(path, "--density", "onoise_spectrum", "--log", log(tmp_path / "run.log", text), *SPOTS, says=says)


def test_noise_faults(tmp_path):
    path = spectrum(tmp_path / "noise.txt", flicker_and_white)
    good = log(tmp_path / "run.log")
    fails(path, "--density", "onoise_spectrum", "--log", tmp_path / "none.log", *SPOTS, says="cannot read")
    fails(tmp_path / "none.txt", "--density", "onoise_spectrum", "--log", good, *SPOTS, says="cannot read")
    fails(path, "--density", "onoise_spectrum", "--log", good, "--at", "2e9:noise_2g_nv", says="outside")
    fails(path, "--density", "onoise_spectrum", "--log", good, "--at", "500:noise_500_nv", says="outside")
    fails(path, "--density", "inoise_spectrum", "--log", good, *SPOTS, says="inoise_spectrum")
    dead = spectrum(tmp_path / "dead.txt", lambda f: np.where(f > 1e8, 0.0, 1e-8))
    fails(dead, "--density", "onoise_spectrum", "--log", good, *SPOTS, says="not positive")
    fails(str(CASES / "step.txt"), "--density", "v(cs)", "--log", good, *SPOTS, says="frequency")
    lines = open(path).read().splitlines(keepends=True)
    cut = tmp_path / "cut.txt"
    cut.write_text("".join(lines[:50]) + lines[50][:20])
    fails(cut, "--density", "onoise_spectrum", "--log", good, *SPOTS, says="cut short")


@pytest.mark.parametrize("case", ["empty.txt", "truncated.txt", "cut_number.txt", "short_row.txt", "garbled.txt",
                                  "backwards.txt", "one_row.txt"])
def test_noise_broken_files(tmp_path, case):
    fails(CASES / case, "--density", "v(cs)", "--log", log(tmp_path / "run.log"), *SPOTS, says=str(CASES / case))
