"""meas.hold on synthetic holds, one a file as benches/hold.spice writes them."""
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
T_CLOSE, T_OPEN, END = 1.3e-6, 1.55e-6, 4.6e-6
LAGS = {"early": 50e-9, "late": 1e-6}
LEVELS = (1.0, 1.15, 1.3)
ARGS = ["--sample", "v(cs)", "--gate", "v(phi)", "--pd", "v(pd)", "--input", "v(insrc)", "--levels", "1.0,1.15,1.3",
        "--orders", "early=50e-9,late=1e-6", "--reference", 20e-9, "--after", "500e-9,1e-6,2e-6",
        "--conversion", 1e-6, "--rate-from", 500e-9, "--rate-to", 2e-6, "--band", 0.9e-3]


def hold(path, level, lag, awake_rate=0.0, asleep_rate=1e3, kick=0.0, dt=1e-9, end=END):
    """Cs tracks IN, holds from the opening with a droop of awake_rate (V/s, positive falling) while the
    buffer is awake and asleep_rate once PD has risen, after a kick of its own within 40 ns of PD's rise"""
    t = np.arange(0, end + dt / 2, dt)
    t_pd = T_OPEN + lag
    pd = np.interp(t, [0, 0.3e-6, 0.3e-6 + 1e-9, t_pd - 0.5e-9, t_pd + 0.5e-9, end], [1.8, 1.8, 0, 0, 1.8, 1.8])
    phi = np.interp(t, [0, T_CLOSE - 0.25e-9, T_CLOSE + 0.25e-9, T_OPEN - 0.25e-9, T_OPEN + 0.25e-9, end],
                    [0, 0, 1.8, 1.8, 0, 0])
    held = level + 4e-3   # the gate's pedestal
    awake = np.clip(t - T_OPEN, 0, lag)
    asleep = np.clip(t - t_pd, 0, None)
    cs = held - awake_rate * awake - asleep_rate * asleep - kick * np.clip(asleep / 40e-9, 0, 1)
    cs = np.where(t < T_OPEN, level + (held - level) * np.clip((t - T_CLOSE) / (T_OPEN - T_CLOSE), 0, 1), cs)
    columns = {"time": t, "v(insrc)": np.full_like(t, level), "v(pd)": pd, "v(phi)": phi, "v(cs)": cs}
    lines = [" " + "".join(f"{name:<18}" for name in columns)]
    lines += [" " + "".join(f"{v:<18.10e}" for v in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def every(folder, rates=None, **extra):
    """rates: {(order, level): asleep droop in V/s}; 1 mV/us where not given"""
    rates = rates or {}
    return [hold(folder / f"hold_{level}_{order}.txt", level, LAGS[order],
                 asleep_rate=rates.get((order, level), 1e3), **extra)
            for order in LAGS for level in LEVELS]


def run(*args):
    done = subprocess.run([sys.executable, "-m", "meas.hold", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)
    return done.returncode, done.stdout, done.stderr


def figures(out):
    """[(order, level, {name: value})] in the order printed"""
    found = []
    for line in out.splitlines():
        head = re.match(r"^# (\w+), (\S+) V: ", line)
        if head:
            found.append((head[1], float(head[2]), {}))
        elif " = " in line:
            name, value = line.split(" = ")
            assert name not in found[-1][2]
            found[-1][2][name] = float(value)
    return found


def test_known_drops(tmp_path):
    # 1 mV/us once PD is up, 0.1 mV/us before, and a 0.2 mV kick as OUT falls
    files = every(tmp_path, awake_rate=1e2, kick=0.2e-3)
    code, out, err = run(*files, *ARGS, "--json", tmp_path / "hold.json")
    assert code == 0, err
    cases = figures(out)
    assert [(order, level) for order, level, _ in cases] == [(o, l) for o in LAGS for l in LEVELS]
    for order, level, found in cases:
        awake = 0.1 * (LAGS[order] - 20e-9) / 1e-6     # mV from the reference to PD's rise
        for name, after in (("500ns", 0.5), ("1us", 1.0), ("2us", 2.0)):
            assert found[f"{order}_pd_{name}_mv"] == pytest.approx(awake + 0.2 + 1.0 * after, abs=1e-4)
        assert found[f"{order}_rate_mv_us"] == pytest.approx(1.0, rel=1e-4)
    # 1 us after the opening: early has slept 0.95 us, late is just at its PD edge
    early = dict((level, found) for order, level, found in cases if order == "early")
    late = dict((level, found) for order, level, found in cases if order == "late")
    assert early[1.0]["early_open_1us_mv"] == pytest.approx(0.1 * 0.03 + 0.2 + 0.95, abs=1e-4)
    assert late[1.0]["late_open_1us_mv"] == pytest.approx(0.1 * 0.98, abs=1e-4)
    record = json.loads((tmp_path / "hold.json").read_text())
    first = record["cases"][0]
    # early: 0.003 mV awake, then the kick and 1 mV/us reach 0.243 mV 40 ns after PD, and 0.9 mV 0.657 us later
    assert first["order"] == "early" and first["leaves"] == pytest.approx(0.05e-6 + 0.04e-6 + 0.657e-6, rel=1e-3)


def test_rising_sample_reads_negative(tmp_path):
    files = every(tmp_path, rates={("early", 1.3): -0.5e3})
    code, out, err = run(*files, *ARGS)
    assert code == 0, err
    [found] = [found for order, level, found in figures(out) if (order, level) == ("early", 1.3)]
    assert found["early_pd_2us_mv"] == pytest.approx(-1.0, abs=1e-4)
    assert found["early_rate_mv_us"] == pytest.approx(-0.5, rel=1e-4)


def test_stays_in_band(tmp_path):
    files = every(tmp_path, rates={(order, level): 0.1e3 for order in LAGS for level in LEVELS})
    code, out, err = run(*files, *ARGS, "--json", tmp_path / "hold.json")
    assert code == 0, err
    assert out.count("stays within the band to the record's end") == 6
    record = json.loads((tmp_path / "hold.json").read_text())
    assert all(item["leaves"] is None for item in record["cases"])
    assert record["cases"][0]["record"] == pytest.approx(END - T_OPEN, abs=1e-9)


def test_faults(tmp_path):
    files = every(tmp_path)
    for these, args, says in [
        (files[1:], ARGS, "0 cases of order early at 1 V"),
        (files + [hold(tmp_path / "again.txt", 1.0, 50e-9)], ARGS, "2 cases of order early at 1 V"),
        (files + [hold(tmp_path / "odd.txt", 1.0, 200e-9)], ARGS, "on no order"),
        (files + [hold(tmp_path / "short.txt", 1.0, 1e-6, end=3.5e-6)], ARGS, "before"),
        (files, [*ARGS[:5], "v(pdb)", *ARGS[6:]], "v(pdb)"),
        (files, [*ARGS[:13], 60e-9, *ARGS[14:]], "is not before PD's rise"),
        (files, [*ARGS[:11], "early=50e-9,late", *ARGS[12:]], "NAME=SECONDS"),
    ]:
        code, out, err = run(*these, *args)
        assert code != 0 and "=" not in out and says in err, (says, err)


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "empty.txt", "step.txt", "missing.txt"])
def test_broken_files(tmp_path, name):
    code, out, err = run(*every(tmp_path)[:-1], CASES / name, *ARGS)
    assert code != 0 and "=" not in out and name in err, err


# meas.hold_doc

def record(folder, name, rates=None):
    """meas.hold's record of a synthetic corner, written by meas.hold itself"""
    folder.mkdir()
    path = folder / "hold.json"
    code, out, err = run(*every(folder, rates), *ARGS, "--json", path)
    assert code == 0, err
    return f"{name}={path}"


def configs(folder):
    """a configuration with its own corner that includes another with two more"""
    (folder / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
                                        '[[corner]]\nname = "hot"\nprocess = "ff"\nvdd = 1.98\ntemp = 85\n'
                                        'res = "low"\ncap = "low"\n')
    (folder / "main.toml").write_text(f'include = "{folder / "limits.toml"}"\n\n'
                                      '[[corner]]\nname = "cross"\nprocess = "fs"\nvdd = 1.62\ntemp = 85\n')
    return ["--config", folder / "main.toml"]


def doc(*args):
    done = subprocess.run([sys.executable, "-m", "meas.hold_doc", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)
    return done.returncode, done.stdout, done.stderr


def summary(out, corner):
    [row] = [line for line in out.splitlines() if line.startswith(f"| {corner} | ") and "order" not in line
             and line.count("|") == 8]
    return [cell.strip() for cell in row.strip("|").split("|")]


@pytest.mark.parametrize("worst", [1.0, 1.3])
def test_doc_worst_level_either_order(tmp_path, worst):
    # 2 mV/us at the worst level asleep, 1 mV/us elsewhere: it sets the droop, the drop and the hold
    rates = {(order, worst): 2e3 for order in LAGS}
    code, out, err = doc(record(tmp_path / "a", "hot", rates), *configs(tmp_path), "--commit", "abc1234")
    assert code == 0, err
    assert "on commit abc1234" in out
    cells = summary(out, "hot")
    assert cells[1] == "ff, 1.98 V, 85 C, R and C low"
    assert cells[2] == f"2 ({worst:g} V)"
    assert cells[3] == f"+1.900 ({worst:g} V)"   # 0.95 us asleep at 2 mV/us
    # early: 0.9 mV at 2 mV/us after PD's rise at 50 ns; late: awake to 1 us, then 0.45 us
    assert cells[5] == f"0.5 ({worst:g} V)"
    assert cells[6] == f"1.45 ({worst:g} V)"


def test_doc_missing_record_and_estimates(tmp_path):
    slow = {(order, level): 0.1e3 for order in LAGS for level in LEVELS}
    tiny = {(order, level): 1.0 for order in LAGS for level in LEVELS}
    code, out, err = doc(record(tmp_path / "a", "tt", slow), record(tmp_path / "b", "hot", tiny),
                         f"cross={tmp_path / 'none.json'}", *configs(tmp_path), "--commit", "abc1234")
    assert code == 0, err
    assert "| cross | fs, 1.62 V, 85 C | no record: the run failed |" in out
    # 0.1 mV/us: 0.3 mV of the band used at the record's end, the rest in 6 us more
    assert summary(out, "tt")[5] == "more than 3.05 (about 9 at the droop rate) (1 V)"
    assert summary(out, "hot")[5].startswith("more than 3.05 (more than 100 at the droop rate)")
    assert "| hot | early | 1.3 |" in out and "| tt | late | 1.15 |" in out


def test_doc_faults(tmp_path):
    good = record(tmp_path / "a", "tt")
    for args, says in [
        ([good, "nowhere=" + good.split("=")[1], *configs(tmp_path)], "no corner 'nowhere'"),
        ([f"tt={tmp_path / 'none.json'}", *configs(tmp_path)], "no corner has a record"),
        ([good, "--config", tmp_path / "absent.toml"], "absent.toml"),
    ]:
        code, out, err = doc(*args, "--commit", "abc1234")
        assert code != 0 and says in err, (says, err)
    broken = tmp_path / "broken.json"
    broken.write_text('{"band": 0.0009}')
    code, out, err = doc(f"tt={broken}", *configs(tmp_path), "--commit", "abc1234")
    assert code != 0 and "no 'after'" in err, err
