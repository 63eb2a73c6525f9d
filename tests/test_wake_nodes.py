import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BAND = 0.9e-3
NODES = ["--trigger", "v(pd)", "--out", "v(out)", "--vdd", "v(vdd)", "--v1r", "v(v1r)", "--st", "v(st)"]
TIMES = ["--window", 1.4e-6, "--final-span", 100e-9, "--band", BAND, "--hold", 5e-9]


def write(path, columns):
    lines = [" " + "".join(f"{name:<18}" for name in columns)]
    lines += [" " + "".join(f"{v:<18.10e}" for v in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return path


def bump(t, at, width, height):
    return height * np.exp(-(((t - at) / width) ** 2))


def wake_nodes(path, wakes, dt=0.5e-9):
    """wakes: one dict a falling PD edge, at 1 us and 3.5 us, with the bumps each node gets after it"""
    t = np.arange(0, 5e-6 + dt / 2, dt)
    pd = np.full_like(t, 1.8)
    vdd = 1.8 + 0.01 * np.sign(np.sin(2 * np.pi * t / 0.8e-6))  # rippled, so V1R is read against it
    out, v1r, st = np.full_like(t, 1.0), vdd.copy(), np.zeros_like(t)
    for start, wake in zip((1e-6, 3.5e-6), wakes):
        awake = (t >= start) & (t < start + 2e-6)
        pd[awake] = 0.0
        late = t - start
        out += wake.get("dip", 0) * np.where(awake, 1, 0) * bump(late, 60e-9, 15e-9, 1)
        out += wake.get("kick", 0) * np.where(awake, 1, 0) * bump(late, 300e-9, 10e-9, 1)
        ring = np.cos(2 * np.pi * late / 40e-9) * np.exp(-late / 30e-9)
        out += wake.get("ring", 0) * np.where(awake & (late > 10e-9), ring, 0)
        v1r += np.where(awake, bump(late, 150e-9, 10e-9, wake.get("v1r", 0)), 0)
        st += np.where(awake, bump(late, 80e-9, 10e-9, wake.get("st", 0)), 0)
    return write(path, {"time": t, "v(pd)": pd, "v(out)": out, "v(vdd)": vdd, "v(v1r)": v1r, "v(st)": st})


def run(*args):
    done = subprocess.run([sys.executable, "-m", "meas.wake", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)
    return done.returncode, done.stdout, done.stderr


def edges_of(out):
    """figures of each falling edge, in order"""
    found = []
    for line in out.splitlines():
        if line.startswith("#"):
            found.append({})
        elif "=" in line:
            name, value = line.split(" = ")
            assert name not in found[-1]
            found[-1][name] = float(value)
    return found


def test_known_figures(tmp_path):
    path = wake_nodes(tmp_path / "w.txt", [
        {"dip": -0.8, "kick": -0.35, "v1r": 0.45, "st": -0.5},
        {"dip": 0.3, "v1r": -0.2, "st": 0.4},
    ])
    code, out, err = run(path, *NODES, *TIMES)
    assert code == 0, err
    first, second = edges_of(out)
    assert first["out_excursion_v"] == pytest.approx(0.8, rel=1e-3)
    assert first["err_after_entry_mv"] == pytest.approx(350, rel=1e-3)
    assert first["v1r_over_vdd_v"] == pytest.approx(0.45, abs=1e-3)
    assert first["st_min_v"] == pytest.approx(-0.5, abs=1e-3)
    assert second["out_excursion_v"] == pytest.approx(0.3, rel=1e-3)
    assert second["err_after_entry_mv"] < 0.9
    assert second["v1r_over_vdd_v"] == pytest.approx(0.0, abs=1e-6)
    assert second["st_min_v"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_edge_its_own(tmp_path, order):
    wakes = [{"dip": -0.2, "v1r": 0.1, "st": -0.1}, {"dip": 0.5, "v1r": 0.25, "st": -0.28}]
    wakes = [wakes[i] for i in order]
    code, out, err = run(wake_nodes(tmp_path / "w.txt", wakes), *NODES, *TIMES)
    assert code == 0, err
    for figures, wake in zip(edges_of(out), wakes):
        assert figures["out_excursion_v"] == pytest.approx(abs(wake["dip"]), rel=1e-3)
        assert figures["v1r_over_vdd_v"] == pytest.approx(wake["v1r"], abs=1e-3)
        assert figures["st_min_v"] == pytest.approx(wake["st"], abs=1e-3)


def test_swing_through_band_is_no_entry(tmp_path):
    # ringing passes through the band every 20 ns until about 200 ns; only the kick after it counts
    path = wake_nodes(tmp_path / "w.txt", [{"ring": 0.5, "kick": 0.1}, {}])
    code, out, err = run(path, *NODES, *TIMES)
    assert code == 0, err
    assert edges_of(out)[0]["err_after_entry_mv"] == pytest.approx(100, rel=1e-3)


def test_faults(tmp_path):
    path = wake_nodes(tmp_path / "w.txt", [{"dip": 0.3}, {"dip": 0.3}])
    for args, says in [
        ((*NODES, "--window", 2.0e-6, *TIMES[2:]), "after the data"),
        ((*NODES[:-1], "v(tail)", *TIMES), "v(tail)"),
        ((*NODES, *TIMES[:-1], 150e-9), "--hold"),
    ]:
        code, out, err = run(path, *args)
        assert code != 0 and "=" not in out and says in err, err
    for case in ("truncated.txt", "garbled.txt", "empty.txt", "step.txt"):
        code, out, err = run(CASES / case, *NODES, *TIMES)
        assert code != 0 and "=" not in out and case in err, err


def test_never_settles(tmp_path):
    t = np.arange(0, 3e-6, 1e-9)
    pd = np.where(t < 1e-6, 1.8, 0.0)
    out = 1.0 + np.where(t >= 1e-6, 0.01 * np.sin(2 * np.pi * t / 50e-9), 0)
    path = write(tmp_path / "w.txt", {"time": t, "v(pd)": pd, "v(out)": out, "v(vdd)": np.full_like(t, 1.8),
                                      "v(v1r)": np.full_like(t, 1.8), "v(st)": np.zeros_like(t)})
    code, out, err = run(path, *NODES, *TIMES)
    assert code != 0 and "never stays" in err, err
