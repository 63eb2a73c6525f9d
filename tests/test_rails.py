"""meas.rails on synthetic inner nodes, one case a file as benches/gate.spice writes them."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NODES = ["--node", "OUT=v(out)", "--node", "V1=v1", "--node", "VZ=vz", "--node", "T=tail"]
ARGS = ["--vdd", "v(vdd)", "--vss", "v(vss)", *NODES, "--over", 0.3, "--pd", "v(pd)", "--gate", "v(phi)",
        "--sample", "v(cs)", "--name", "gate_excursion_v"]
T_WAKE = 0.5e-6


def triangle(t, at, width, height):
    """a bump of height at time at, width at its foot"""
    return height * np.clip(1 - np.abs(t - at) / (width / 2), 0, None)


def case(path, bumps=None, lead=0.0, held=1.0, dt=0.5e-9, end=2.1e-6, falls=1):
    """bumps: {column: (time after PD's fall, foot width, height)}; heights above VDD for the nodes near it,
    below VSS (negative) for OUT and T, which start low here. VDD carries a ripple step."""
    bumps = bumps or {}
    t = np.arange(0, end + dt / 2, dt)
    vdd = np.where(t < 1.0e-6, 1.79, 1.81)
    pd = np.interp(t, [0, T_WAKE, T_WAKE + 1e-9, end], [1.8, 1.8, 0, 0])
    if falls == 2:
        pd = np.where((t > 1.5e-6) & (t < 1.6e-6), 1.8, pd)
    close = T_WAKE + lead
    phi = np.interp(t, [0, close - 0.25e-9, close + 0.25e-9, end], [0, 0, 1.8, 1.8])
    columns = {"time": t, "v(pd)": pd, "v(phi)": phi, "v(cs)": np.full_like(t, held), "v(vdd)": vdd,
               "v(vss)": np.zeros_like(t), "v(out)": np.full_like(t, 0.02), "v1": vdd - 0.7, "vz": vdd - 0.6,
               "tail": np.full_like(t, 0.3)}
    for column, (after, width, height) in bumps.items():
        base = vdd if column in ("v1", "vz") else 0.0
        columns[column] = np.where(triangle(t, T_WAKE + after, width, 1) > 0,
                                   base + triangle(t, T_WAKE + after, width, height), columns[column])
    lines = [" " + "".join(f"{name:<18}" for name in columns)]
    lines += [" " + "".join(f"{v:<18.10e}" for v in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(*args):
    done = subprocess.run([sys.executable, "-m", "meas.rails", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)
    return done.returncode, done.stdout, done.stderr


def values(out):
    return [float(value) for value in re.findall(r"^gate_excursion_v = (\S+)$", out, re.M)]


def test_known_excursion_above_vdd(tmp_path):
    # VZ 0.63 V above VDD at its peak, 0.3 V above it for (1 - 0.3/0.63) of a 72 ns foot
    path = case(tmp_path / "a.txt", {"vz": (10e-9, 72e-9, 0.63)})
    code, out, err = run(path, *ARGS)
    assert code == 0, err
    assert values(out) == [pytest.approx(0.63, abs=1e-6)]
    found = re.search(r"largest excursion (\S+), (\S+) V (above VDD|below VSS) at (\S+) us, beyond 0.3 V for (\S+) ns", out)
    assert found and found[1] == "VZ" and found[3] == "above VDD"
    assert float(found[4]) == pytest.approx(0.51, abs=1e-4)
    assert float(found[5]) == pytest.approx(72 * (1 - 0.3 / 0.63), rel=2e-3)
    # referred to VDD where it is (1.81 V after 1 us): the same bump later reads the same
    later = case(tmp_path / "b.txt", {"vz": (700e-9, 72e-9, 0.63)})
    code, out, err = run(later, *ARGS)
    assert values(out) == [pytest.approx(0.63, abs=1e-6)]


def test_below_vss(tmp_path):
    path = case(tmp_path / "a.txt", {"tail": (60e-9, 20e-9, -0.42), "v1": (5e-9, 10e-9, 0.2)})
    code, out, err = run(path, *ARGS)
    assert code == 0, err
    assert values(out) == [pytest.approx(0.42, abs=1e-6)]
    assert "largest excursion T, 0.4200 V below VSS" in out


@pytest.mark.parametrize("order", [("OUT", "V1"), ("V1", "OUT")])
def test_worst_node_either_order(tmp_path, order):
    heights = dict(zip(order, (0.5, 0.35)))
    bumps = {"v(out)": (30e-9, 20e-9, -heights["OUT"]), "v1": (15e-9, 20e-9, heights["V1"])}
    code, out, err = run(case(tmp_path / "a.txt", bumps), *ARGS)
    assert code == 0, err
    assert values(out) == [pytest.approx(0.5, abs=1e-6)]
    assert f"largest excursion {order[0]}, 0.5000 V" in out


@pytest.mark.parametrize("larger", [0, 1])
def test_each_case_and_the_worst(tmp_path, larger):
    heights = [0.25, 0.7] if larger == 1 else [0.7, 0.25]
    files = [case(tmp_path / f"{n}.txt", {"vz": (5e-9, 40e-9, h)}, lead=lead, held=held)
             for n, (h, lead, held) in enumerate(zip(heights, (-200e-9, 300e-9), (1.3, 1.0)))]
    code, out, err = run(*files, *ARGS)
    assert code == 0, err
    assert values(out) == [pytest.approx(h, abs=1e-6) for h in heights]
    worst = re.search(r"^# worst (\S+): gate closing (\S+) ns after PD's fall, Cs at (\S+) V before", out, re.M)
    assert worst and worst[1] == files[larger]
    assert float(worst[2]) == pytest.approx((-200, 300)[larger], abs=0.5)
    assert float(worst[3]) == (1.3, 1.0)[larger]


def test_inside_the_rails(tmp_path):
    code, out, err = run(case(tmp_path / "a.txt"), *ARGS)
    assert code == 0, err
    # V1 and VZ sit below VDD, OUT and T above VSS: no excursion, and OUT the nearest, 0.02 V inside
    assert values(out) == [0.0]
    assert "no node beyond the rails (nearest OUT, 0.0200 V inside)" in out


def test_faults(tmp_path):
    path = case(tmp_path / "a.txt", {"vz": (10e-9, 72e-9, 0.63)})
    for args, says in [
        ([*ARGS[:4], "--node", "GZ=gz", *ARGS[4:]], "'gz'"),
        ([*ARGS[:4], "--node", "GZ", *ARGS[4:]], "LABEL=COLUMN"),
        ([*ARGS[:-8], *ARGS[-6:]], "--pd and --gate"),
    ]:
        code, out, err = run(path, *args)
        assert code != 0 and "=" not in out.replace("LABEL=COLUMN", "") and says in err, (says, err)
    code, out, err = run(case(tmp_path / "b.txt", falls=2), *ARGS)
    assert code != 0 and "2 falls of PD" in err, err


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "empty.txt", "step.txt", "missing.txt"])
def test_broken_files(tmp_path, name):
    code, out, err = run(case(tmp_path / "a.txt"), CASES / name, *ARGS)
    assert code != 0 and "=" not in out and name in err, err
