import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import wave
from meas.wave import MeasError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BAND = 0.9e-3


def write(path, columns):
    """ngspice wrdata layout; complex columns as real and imaginary under one name"""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        names += [name] * len(parts)
        data += parts
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{v:<16.8e}" for v in row) for row in np.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(module, *args):
    done = subprocess.run([sys.executable, "-m", f"meas.{module}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)
    return done.returncode, done.stdout, done.stderr


def figures(out):
    found = {}
    for line in out.splitlines():
        if "=" in line:
            name, value = line.split(" = ")
            assert name not in found
            found[name] = float(value)
    return found


def succeeds(module, *args):
    code, out, err = run(module, *args)
    assert code == 0, err
    return figures(out), out


def fails(module, path, *args, says=""):
    code, out, err = run(module, path, *args)
    assert code != 0
    assert "=" not in out
    assert str(path) in err and says in err, err
    return err


# reader and primitives

def test_read_transient_and_ac(tmp_path):
    t = np.array([0.0, 1e-9, 1e-9, 2e-9])
    data = wave.read(write(tmp_path / "t.txt", {"time": t, "V(In)": [0.0, 1.0, 2.0, 3.0]}))
    assert data.axis == "time"
    assert np.array_equal(data["v(in)"], [0, 1, 2, 3]) and data["V(IN)"] is data["v(in)"]
    f = np.array([1e3, 1e4])
    ac = wave.read(write(tmp_path / "a.txt", {"frequency": f, "v(out)": np.array([1 + 2j, -3 - 4j])}))
    assert ac.axis == "frequency"
    assert np.allclose(ac["v(out)"], [1 + 2j, -3 - 4j])


@pytest.mark.parametrize("case, says", [
    ("empty.txt", "empty"), ("header_only.txt", "truncated"), ("one_row.txt", "truncated"),
    ("truncated.txt", "line 8"), ("cut_number.txt", "line 8"),
    ("short_row.txt", "line 5: 2 fields"), ("garbled.txt", "line 6"), ("backwards.txt", "line 8"),
    ("missing.txt", "cannot read"),
])
def test_read_faults(case, says):
    with pytest.raises(MeasError, match=re.escape(str(CASES / case)) + ".*" + says):
        wave.read(CASES / case)


def test_missing_column_names_file():
    with pytest.raises(MeasError, match=r"step\.txt.*v\(out\)"):
        wave.read(CASES / "step.txt")["v(out)"]


def test_edges_at_and_mean():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert wave.edges(x, y, 1.0, "rise") == [(0.5, "rise")]
    assert wave.edges(x, y, 1.0, "fall") == [(2.5, "fall")]
    assert wave.edges(x, y, 1.5) == [(0.75, "rise"), (2.25, "fall")]
    assert wave.at(x, y, 2.75) == pytest.approx(0.5)
    assert wave.mean(x, y, 0.0, 2.0) == pytest.approx(1.5)
    assert wave.mean(x, y, 1.5, 3.0) == pytest.approx(4 / 3)
    for bad in (lambda: wave.at(x, y, 4.5), lambda: wave.at(x, y, -0.1), lambda: wave.mean(x, y, 3.0, 4.1)):
        with pytest.raises(MeasError):
            bad()


# settling

def steps(path, plan, end=4e-6, base=0.6, dt=1e-9):
    """plan: (time, amplitude, tau) steps of the input; the signal follows exponentially"""
    t = np.arange(0, end + dt / 2, dt)
    vin, vcs, level = np.full_like(t, base), np.full_like(t, base), base
    for t0, amplitude, tau in plan:
        after = t >= t0
        vin[after] = level + amplitude
        vcs[after] = level + amplitude - amplitude * np.exp(-(t[after] - t0) / tau)
        level += amplitude
    return write(path, {"time": t, "v(in)": vin, "v(cs)": vcs})


def settle(path, *extra, edges="both", window=1.5e-6):
    return succeeds("settle", path, "--trigger", "v(in)", "--signal", "v(cs)", "--edges", edges,
                    "--window", window, "--final-span", 50e-9, "--band", BAND,
                    "--name", "settle_ns", "--scale", 1e9, *extra)


def per_edge(out):
    return [(kind, float(at), float(value))
            for kind, at, value in re.findall(r"^# edge (rise|fall) at (\S+) s: (\S+) ns$", out, re.M)]


def expected_ns(amplitude, tau):
    return tau * math.log(abs(amplitude) / BAND) * 1e9


@pytest.mark.parametrize("amplitude", [0.3, -0.3])
def test_settle_single_step(tmp_path, amplitude):
    found, out = settle(steps(tmp_path / "s.txt", [(1e-6, amplitude, 40e-9)]))
    kind = "rise" if amplitude > 0 else "fall"
    [(edge, at, value)] = per_edge(out)
    assert edge == kind and at == pytest.approx(0.9995e-6, abs=1e-9)
    assert found == {"settle_ns": pytest.approx(expected_ns(amplitude, 40e-9), rel=0.01)}


@pytest.mark.parametrize("rise_tau, fall_tau", [(30e-9, 70e-9), (70e-9, 30e-9)])
def test_settle_worst_edge(tmp_path, rise_tau, fall_tau):
    path = steps(tmp_path / "s.txt", [(0.5e-6, 0.3, rise_tau), (2.2e-6, -0.3, fall_tau)])
    found, out = settle(path)
    (rise, _, rise_ns), (fall, _, fall_ns) = per_edge(out)
    assert (rise, fall) == ("rise", "fall")
    assert rise_ns == pytest.approx(expected_ns(0.3, rise_tau), rel=0.01)
    assert fall_ns == pytest.approx(expected_ns(0.3, fall_tau), rel=0.01)
    assert found["settle_ns"] == pytest.approx(expected_ns(0.3, max(rise_tau, fall_tau)), rel=0.01)
    for edges, tau in (("rise", rise_tau), ("fall", fall_tau)):
        found, out = settle(path, edges=edges)
        assert [kind for kind, _, _ in per_edge(out)] == [edges]
        assert found["settle_ns"] == pytest.approx(expected_ns(0.3, tau), rel=0.01)


def test_settle_worst_over_files(tmp_path):
    fast = steps(tmp_path / "fast.txt", [(1e-6, 0.3, 30e-9)])
    slow = steps(tmp_path / "slow.txt", [(1e-6, -0.2, 60e-9)])
    for order in ((fast, slow), (slow, fast)):
        found, _ = settle(*order)
        assert found["settle_ns"] == pytest.approx(expected_ns(0.2, 60e-9), rel=0.01)


def test_settle_never_leaves_band(tmp_path):
    found, _ = settle(steps(tmp_path / "s.txt", [(1e-6, 0.5e-3, 40e-9)]))
    assert found == {"settle_ns": 0.0}


def test_settle_faults(tmp_path):
    path = steps(tmp_path / "s.txt", [(1e-6, 0.3, 40e-9)])
    args = ["--trigger", "v(in)", "--signal", "v(cs)", "--final-span", 50e-9, "--band", BAND, "--name", "s"]
    fails("settle", path, *args, "--window", 3.5e-6, says="after the data")
    fails("settle", path, *args, "--window", 0.2e-6, says="too short")
    fails("settle", path, *args, "--window", 1e-6, "--edges", "fall", says="no fall edge")
    both = steps(tmp_path / "b.txt", [(1e-6, 0.3, 40e-9), (2e-6, -0.3, 40e-9)])
    fails("settle", both, *args, "--window", 1.5e-6, says="next edge")
    fails("settle", CASES / "step.txt", *args, "--window", 2e-6, says="after the data")
    fails("settle", CASES / "step.txt", *args, "--window", 5e-7, "--signal", "v(out)", says="v(out)")


# wake-up: the same measurement from the falling edge of PD

def wake_file(path, tau, delay=50e-9, t_pd=1e-6, end=4.5e-6, dt=2e-9):
    t = np.arange(0, end + dt / 2, dt)
    pd = np.where((t < t_pd) | (t >= 4e-6), 1.8, 0.0)
    out = np.where(t >= t_pd + delay, 0.9 * (1 - np.exp(-(t - t_pd - delay) / tau)), 0.0)
    return write(path, {"time": t, "v(pd)": pd, "v(out)": out})


def test_wake(tmp_path):
    one = wake_file(tmp_path / "w1.txt", 100e-9)
    two = wake_file(tmp_path / "w2.txt", 120e-9, delay=100e-9)
    args = ["--trigger", "v(pd)", "--signal", "v(out)", "--edges", "fall", "--window", 2e-6,
            "--final-span", 100e-9, "--band", BAND, "--name", "wake_us", "--scale", 1e6]
    found, out = succeeds("settle", one, *args)
    assert [kind for kind, _, _ in per_edge(re.sub(" us$", " ns", out, flags=re.M))] == ["fall"]
    assert found == {"wake_us": pytest.approx(0.05 + 0.1 * math.log(1000), rel=0.01)}
    found, _ = succeeds("settle", one, two, *args)
    assert found == {"wake_us": pytest.approx(0.1 + 0.12 * math.log(1000), rel=0.01)}
    fails("settle", one, *[a if a != "fall" else "rise" for a in args], says="after the data")


# supply rejection

def ac_file(path, gain, pole, supply=0.5 * np.exp(0.3j)):
    f = 1.1e3 * 10 ** (np.arange(0, 81) / 20)
    return write(path, {"frequency": f, "v(out)": supply * gain / (1 + 1j * f / pole),
                        "v(vddpin)": np.full(f.size, supply)})


def psrr_exact(gain, pole, f):
    return -20 * math.log10(gain) + 10 * math.log10(1 + (f / pole) ** 2)


PSRR_ARGS = ["--output", "v(out)", "--supply", "v(vddpin)", "--at", "1e5:psrr_100k_db", "--at", "1e6:psrr_1m_db"]


def test_psrr_first_order(tmp_path):
    found, _ = succeeds("psrr", ac_file(tmp_path / "a.txt", 10 ** (-40 / 20), 300e3), *PSRR_ARGS)
    assert found["psrr_100k_db"] > 0 and found["psrr_1m_db"] > 0
    assert found["psrr_100k_db"] == pytest.approx(psrr_exact(0.01, 300e3, 1e5), abs=0.05)
    assert found["psrr_1m_db"] == pytest.approx(psrr_exact(0.01, 300e3, 1e6), abs=0.05)


def test_psrr_worst_over_files(tmp_path):
    good = ac_file(tmp_path / "good.txt", 0.01, 2e6)
    poor = ac_file(tmp_path / "poor.txt", 0.02, 2e6)
    for order in ((good, poor), (poor, good)):
        found, out = succeeds("psrr", *order, *PSRR_ARGS)
        assert list(found) == ["psrr_100k_db", "psrr_1m_db"]
        assert found["psrr_100k_db"] == pytest.approx(psrr_exact(0.02, 2e6, 1e5), abs=0.05)
        assert found["psrr_1m_db"] == pytest.approx(psrr_exact(0.02, 2e6, 1e6), abs=0.05)


def test_psrr_faults(tmp_path):
    path = ac_file(tmp_path / "a.txt", 0.01, 1e6)
    fails("psrr", path, *PSRR_ARGS, "--at", "1e9:psrr_1g_db", says="outside")
    fails("psrr", path, *PSRR_ARGS[:3], "v(vdd)", *PSRR_ARGS[4:], says="v(vdd)")
    dead = ac_file(tmp_path / "dead.txt", 0.01, 1e6, supply=0j)
    fails("psrr", dead, *PSRR_ARGS, says="zero")
    fails("psrr", CASES / "step.txt", *PSRR_ARGS, says="frequency")


# acquisition

PEDESTAL = {1.0: 3e-3, 1.15: 5e-3, 1.3: 8e-3}
REFERENCE, SAMPLE = 2e-6, 200e-9


def sequence(path, plan, start_closed=False):
    """plan: (level, track, error, drift); piecewise linear, so its breakpoints are exact"""
    ramp = 2e-9
    signals = {"v(insrc)": [(0.0, plan[0][0])], "v(phi)": [(0.0, 1.8 if start_closed else 0.0)],
               "v(pd)": [(0.0, 1.8)], "v(cs)": [(0.0, plan[0][0])]}

    def go(name, time, value):
        signals[name] += [(time, signals[name][-1][1]), (time + ramp, value)]

    t = 0.0
    if start_closed:
        go("v(phi)", 50e-9, 0.0)
        t = 100e-9
    for level, track, error, drift in plan:
        go("v(pd)", t, 0.0)
        go("v(insrc)", t + 300e-9, level)
        go("v(phi)", t + 310e-9, 1.8)
        go("v(cs)", t + 310e-9, level)
        t_open = t + 310e-9 + track
        go("v(phi)", t_open, 0.0)
        go("v(cs)", t_open, level + PEDESTAL[level] + error)
        go("v(pd)", t_open + 100e-9, 1.8)
        go("v(cs)", t_open + 110e-9, level + PEDESTAL[level] + error + drift)
        t = t_open + 800e-9
    grid = np.unique(np.concatenate([np.linspace(0, t, 200)] + [[p for p, _ in points] for points in signals.values()]))
    columns = {"time": grid}
    columns.update({name: np.interp(grid, *zip(*points)) for name, points in signals.items()})
    return write(path, columns)


def plan(errors=(), drifts=()):
    """three references and six samples; errors and drifts by position"""
    order = [(1.0, REFERENCE), (1.3, SAMPLE), (1.0, SAMPLE), (1.15, REFERENCE), (1.15, SAMPLE),
             (1.3, REFERENCE), (1.3, SAMPLE), (1.0, SAMPLE), (1.15, SAMPLE)]
    error, drift = dict(errors), dict(drifts)
    return [(level, track, error.get(n, 0.0), drift.get(n, 0.0)) for n, (level, track) in enumerate(order)]


ACQUIRE_ARGS = ["--sample", "v(cs)", "--gate", "v(phi)", "--pd", "v(pd)", "--input", "v(insrc)",
                "--levels", "1.0,1.15,1.3", "--delay", 20e-9, "--reference-track", 1e-6,
                "--pd-before", 2e-9, "--pd-after", 500e-9, "--name", "err_mv"]


def acquire(path, *extra):
    found, out = succeeds("acquire", path, *ACQUIRE_ARGS, *extra)
    assert list(found) == ["err_track_mv", "err_pd_mv", "err_mv"]
    rows = re.findall(r"^# (sample|reference) at \S+ s level (\S+) V .*?(?: error (\S+) mV)?$", out, re.M)
    return found, [(kind, float(level), float(error) if error else None) for kind, level, error in rows]


def test_acquire_pedestal_cancels(tmp_path):
    found, rows = acquire(sequence(tmp_path / "q.txt", plan()))
    assert [kind for kind, _, _ in rows] == ["reference", "sample", "sample", "reference", "sample",
                                             "reference", "sample", "sample", "sample"]
    assert [level for _, level, _ in rows] == [1.0, 1.3, 1.0, 1.15, 1.15, 1.3, 1.3, 1.0, 1.15]
    assert all(abs(v) < 1e-3 for v in found.values())


def test_acquire_injected_error(tmp_path):
    found, rows = acquire(sequence(tmp_path / "q.txt", plan(errors={6: 0.7e-3})))
    assert found["err_mv"] == pytest.approx(0.7, abs=0.01)
    assert found["err_track_mv"] == pytest.approx(0.7, abs=0.01)
    assert found["err_pd_mv"] == pytest.approx(0.0, abs=1e-3)
    assert rows[6][2] == pytest.approx(0.7, abs=0.01) and rows[1][2] == pytest.approx(0.0, abs=0.01)


def test_acquire_error_signs(tmp_path):
    found, rows = acquire(sequence(tmp_path / "q.txt", plan(errors={2: -0.5e-3, 4: 0.3e-3})))
    assert found["err_mv"] == pytest.approx(0.5, abs=0.01)
    assert rows[2][2] == pytest.approx(-0.5, abs=0.01) and rows[4][2] == pytest.approx(0.3, abs=0.01)
    found, rows = acquire(sequence(tmp_path / "r.txt", plan(errors={3: 0.6e-3})))
    assert [error for _, level, error in rows if level == 1.15] == [None, pytest.approx(-0.6, abs=0.01),
                                                                    pytest.approx(-0.6, abs=0.01)]
    assert found["err_mv"] == pytest.approx(0.6, abs=0.01)


def test_acquire_pd_drift(tmp_path):
    found, _ = acquire(sequence(tmp_path / "q.txt", plan(errors={1: 0.3e-3}, drifts={7: -0.6e-3})))
    assert found == pytest.approx({"err_track_mv": 0.3, "err_pd_mv": 0.6, "err_mv": 0.6}, abs=0.01)
    found, _ = acquire(sequence(tmp_path / "r.txt", plan(errors={1: 0.3e-3}, drifts={5: 0.2e-3})))
    assert found == pytest.approx({"err_track_mv": 0.3, "err_pd_mv": 0.2, "err_mv": 0.3}, abs=0.01)


def test_acquire_skips_opening_without_closing(tmp_path):
    code, out, err = run("acquire", sequence(tmp_path / "q.txt", plan(), start_closed=True), *ACQUIRE_ARGS)
    assert code == 0, err
    assert re.search(r"^# opening at 5\.1e-08 s skipped", out, re.M)


def test_acquire_faults(tmp_path):
    no_reference = [item for n, item in enumerate(plan()) if n != 5]
    fails("acquire", sequence(tmp_path / "a.txt", no_reference), *ACQUIRE_ARGS, says="1.3 V has samples but no reference")
    two = plan() + [(1.0, REFERENCE, 0.0, 0.0)]
    fails("acquire", sequence(tmp_path / "b.txt", two), *ACQUIRE_ARGS, says="more than one reference")
    fails("acquire", sequence(tmp_path / "c.txt", plan()[3:4]), *ACQUIRE_ARGS, says="no samples")
    path = sequence(tmp_path / "d.txt", plan())
    fails("acquire", path, *ACQUIRE_ARGS, "--levels", "1.0,1.16,1.3", says="on no level")
    fails("acquire", path, *ACQUIRE_ARGS, "--delay", 1.2e-6, says="ends before the delay")
    fails("acquire", path, *ACQUIRE_ARGS, "--pd-after", 800e-9, says="after PD")
    fails("acquire", path, *ACQUIRE_ARGS, "--pd", "v(pdb)", says="v(pdb)")


# every CLI on the broken files

@pytest.mark.parametrize("case", ["empty.txt", "truncated.txt", "cut_number.txt", "short_row.txt", "garbled.txt", "backwards.txt", "one_row.txt"])
@pytest.mark.parametrize("module, args", [
    ("settle", ["--trigger", "v(in)", "--signal", "v(cs)", "--window", 5e-7, "--final-span", 1e-7,
                "--band", BAND, "--name", "settle_ns"]),
    ("psrr", PSRR_ARGS),
    ("acquire", ACQUIRE_ARGS),
])
def test_cli_broken_files(case, module, args):
    fails(module, CASES / case, *args)


def test_bench_settings_match_the_configuration():
    """meas.settle.BENCH (used by the model bench and the plots) carries the step and wake benches' settings."""
    import shlex
    import tomllib
    from meas.settle import BENCH
    signoff = Path(__file__).resolve().parents[1] / "signoff"
    posts = {}
    for config, names in (("sardriverbuffer", ("step", "wake")), ("sardriverbuffer_crossings", ("step",))):
        benches = tomllib.loads((signoff / f"{config}.toml").read_text())["bench"]
        posts.update({f"{config}:{bench['name']}": bench["post"] for bench in benches if bench["name"] in names})
    assert set(posts) == {"sardriverbuffer:step", "sardriverbuffer:wake", "sardriverbuffer_crossings:step"}
    for name, post in posts.items():
        words = shlex.split(post.splitlines()[0])
        assert words[:3] == ["python3", "-m", "meas.settle"], name
        given = {key: float(words[words.index(f"--{flag}") + 1])
                 for key, flag in (("window", "window"), ("final_span", "final-span"), ("band", "band"))}
        assert given == BENCH, name
