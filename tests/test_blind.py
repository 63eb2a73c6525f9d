"""meas.blind and meas.blind_doc on synthetic sequences (written to tests/cases/blind_*.txt by the tests)."""
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

HALF = 3e-6                   # one acquisition per half period of the square supply ripple
REFERENCE_LEAD = 2e-6
LEVELS = (1.0, 1.3, 1.15)     # the cycle of the bench: with alternating edges, six slots hold every pair
LEADS = (200e-9, 40e-9, 30e-9, 25e-9, 20e-9, 15e-9, 10e-9, 5e-9)
PEDESTAL = {1.0: 3e-3, 1.15: 5e-3, 1.3: 8e-3}   # the gate's charge, by level
SUPPLY_SHIFT = {"rise": 0.6e-3, "fall": -0.6e-3}  # held value's move with the supply level during the hold
ARGS = ["--sample", "v(cs)", "--gate", "v(phi)", "--supply", "v(vdd)", "--input", "v(insrc)",
        "--levels", "1.0,1.15,1.3", "--delay", 20e-9, "--reference-lead", 1e-6, "--band", 0.9e-3]


def slots(errors=None, leads=LEADS):
    """(lead, level, sign, error) in time order: a reference group, then a group of six for each lead.
    errors: {(lead, sign, level): volts} added to the held value."""
    errors = errors or {}
    plan, leads = [], [REFERENCE_LEAD] + list(leads)
    for lead in leads:
        for _ in range(6):
            n = len(plan)
            sign = "rise" if n % 2 == 0 else "fall"
            level = LEVELS[n % 3]
            plan.append((lead, level, sign, errors.get((lead, sign, level), 0.0)))
    return plan


def sequence(name, plan, extra_edges=(), ripple=True, end=None, cut=None):
    """Writes a piecewise-linear sequence in ngspice's wrdata layout, breakpoints only, so it is exact.
    Slot n's supply edge rises for even n and falls for odd n, as the plan's signs must say; extra_edges
    toggle the supply once more each; end cuts the data at a time, cut the text at a character."""
    ramp, clock, start = 1e-9, 0.5e-9, 1e-6
    low, high = 1.79, 1.81
    signals = {"v(insrc)": [(0.0, LEVELS[-1])], "v(phi)": [(0.0, 0.0)], "v(cs)": [(0.0, LEVELS[-1])],
               "v(vdd)": [(0.0, low)]}

    def go(signal, time, value, width=ramp):
        points = signals[signal]
        points += [(time - width / 2, points[-1][1]), (time + width / 2, value)]

    for n, (_, _, sign, _) in enumerate(plan):
        assert sign == ("rise" if n % 2 == 0 else "fall"), "the plan's edge signs must alternate"
    edge_times = [start + n * HALF for n in range(len(plan))] + list(extra_edges)
    for n, time in enumerate(sorted(edge_times)):
        if ripple:
            go("v(vdd)", time, high if n % 2 == 0 else low)
    for n, (lead, level, sign, error) in enumerate(plan):
        opening = start + n * HALF + lead
        closing = opening - 250e-9
        go("v(insrc)", closing - 200e-9, level)
        go("v(phi)", closing, 1.8, clock)
        go("v(cs)", closing + 5e-9, level, 10e-9)
        go("v(phi)", opening, 0.0, clock)
        go("v(cs)", opening + 2e-9, level + PEDESTAL[level] + SUPPLY_SHIFT[sign] + error, 2e-9)
    last = start + len(plan) * HALF
    grid = np.unique(np.concatenate([[0.0, last]] + [[p for p, _ in points] for points in signals.values()]))
    if end is not None:
        grid = np.append(grid[grid < end], end)
    columns = {"time": grid}
    columns.update({name: np.interp(grid, *zip(*points)) for name, points in signals.items()})
    lines = [" " + "".join(f"{name:<16}" for name in columns)]
    lines += [" " + "".join(f"{v:<16.9e}" for v in row) for row in np.column_stack(list(columns.values()))]
    text = "\n".join(lines) + "\n"
    if cut is not None:
        while text[cut - 1] in " \n":  # inside a number, so that the cut is not a row's end
            cut += 1
        text = text[:cut]
    path = CASES / name
    path.write_text(text)
    return path


def run(module, *args):
    done = subprocess.run([sys.executable, "-m", f"meas.{module}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def blind(path, *extra):
    code, out, err = run("blind", path, *ARGS, *extra)
    assert code == 0, err
    found = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert list(found) == ["blind_window_rise_ns", "blind_window_fall_ns", "blind_window_ns"]
    rows = re.findall(r"^# sample at \S+ s level (\S+) V (rise|fall) edge lead (\S+) ns held \S+ V error (\S+) mV$",
                      out, re.M)
    return found, {(float(lead), sign, float(level)): float(error) for level, sign, lead, error in rows}, out


def fails(path, *args, says=""):
    code, out, err = run("blind", path, *args)
    assert code != 0
    assert " = " not in out
    assert str(path) in err and says in err, err
    return err


# known answers

KNOWN = {(20e-9, "rise", 1.3): 1.2e-3, (25e-9, "rise", 1.3): 0.6e-3, (15e-9, "rise", 1.3): 2.0e-3,
         (10e-9, "fall", 1.0): -1.0e-3, (15e-9, "fall", 1.0): -0.5e-3, (5e-9, "fall", 1.0): -3.0e-3,
         (5e-9, "rise", 1.15): 0.95e-3}


def test_blind_known_answer():
    found, errors, out = blind(sequence("blind_known.txt", slots(KNOWN)))
    # a factor of 2 either way moves the window to 25 ns (doubled) or below 20 ns (halved)
    assert found == {"blind_window_rise_ns": 20, "blind_window_fall_ns": 10, "blind_window_ns": 20}
    assert len(errors) == len(LEADS) * 6
    # the leads are read from the waveforms: every lead of the plan, each with both signs at every level
    assert sorted({lead for lead, _, _ in errors}) == sorted(round(lead * 1e9, 1) for lead in LEADS)
    # held less reference, with the pedestal and the supply level cancelled
    for (lead, sign, level), error in KNOWN.items():
        assert errors[(round(lead * 1e9, 1), sign, level)] == pytest.approx(error * 1e3, abs=1e-4)
    assert errors[(200.0, "fall", 1.3)] == pytest.approx(0.0, abs=1e-4)
    assert "either edge: blind window 20 ns, set by the rise edge at 1.3 V (+1.2000 mV)" in out


def test_blind_edges_not_swapped():
    # only falling edges err: a swapped edge sign would put the window on the rising side
    only_fall = {(30e-9, "fall", 1.15): 1.0e-3}
    found, errors, _ = blind(sequence("blind_fall.txt", slots(only_fall)))
    assert found == {"blind_window_rise_ns": 0, "blind_window_fall_ns": 30, "blind_window_ns": 30}
    assert errors[(30.0, "fall", 1.15)] == pytest.approx(1.0, abs=1e-4)
    assert errors[(30.0, "rise", 1.15)] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("rise_lead, fall_lead", [(40e-9, 15e-9), (15e-9, 40e-9)])
def test_blind_worst_in_both_orders(rise_lead, fall_lead):
    errors = {(rise_lead, "rise", 1.0): -1.1e-3, (fall_lead, "fall", 1.3): 1.4e-3}
    found, _, out = blind(sequence("blind_order.txt", slots(errors)))
    assert found["blind_window_rise_ns"] == pytest.approx(rise_lead * 1e9)
    assert found["blind_window_fall_ns"] == pytest.approx(fall_lead * 1e9)
    assert found["blind_window_ns"] == pytest.approx(max(rise_lead, fall_lead) * 1e9)
    worse = "rise edge at 1 V" if rise_lead > fall_lead else "fall edge at 1.3 V"
    assert re.search(rf"^# either edge: blind window \S+ ns, set by the {worse}", out, re.M)


def test_blind_not_monotonic_takes_the_largest_lead():
    # out of the band at 40 ns, inside it at 30 and 25 ns, out again at 20 ns: the window is 40 ns
    errors = {(40e-9, "rise", 1.15): 1.0e-3, (20e-9, "rise", 1.15): 5e-3}
    found, _, _ = blind(sequence("blind_bump.txt", slots(errors)))
    assert found["blind_window_ns"] == 40


def test_blind_errs_at_the_longest_lead():
    errors = {(lead, "fall", 1.0): -2e-3 for lead in LEADS}
    found, _, out = blind(sequence("blind_far.txt", slots(errors)))
    assert found["blind_window_ns"] == 200
    assert "either edge: blind window at least 200 ns" in out


def test_blind_record_and_document(tmp_path):
    path = sequence("blind_known.txt", slots(KNOWN))
    record = CASES / "blind_known.json"
    blind(path, "--json", record)
    data = json.loads(record.read_text())
    assert data["windows"]["both"]["lead_ns"] == 20 and data["windows"]["rise"]["level"] == 1.3
    code, out, err = run("blind_doc", "--commit", "abc1234", f"tt={record}", f"ss_cold={CASES / 'no_such.json'}")
    assert code == 0, err
    assert "commit abc1234" in out
    assert "| tt | 20 ns (rising, 1.3 V, +1.200 mV) | 20 ns | 10 ns |" in out
    assert "| ss_cold | no record: the run failed | | |" in out
    assert re.search(r"^\| 20 \| [^|]+\| [^|]+\| \*\*\+1\.200\*\* \|", out, re.M)


# inputs that must fail

def test_blind_reference_faults():
    plan = slots()
    no_reference = plan[:4] + [(200e-9, *plan[4][1:])] + plan[5:]   # 1.3 V, rising: a sample at 200 ns
    fails(sequence("blind_noref.txt", no_reference), *ARGS, says="1.3 V, rise: samples but no reference")
    two = plan[:6] + plan
    fails(sequence("blind_tworef.txt", two), *ARGS, says="more than one reference")
    fails(sequence("blind_nosample.txt", plan[:6]), *ARGS, says="no samples")


def test_blind_faults():
    path = sequence("blind_plain.txt", slots())
    fails(path, *ARGS[:-8], "--levels", "1.0,1.16,1.3", *ARGS[-6:], says="on no level")
    fails(path, *ARGS[:-6], "--delay", 3.1e-6, *ARGS[-4:], says="ends before the delay")
    fails(path, *ARGS[:2], "--gate", "v(phib)", *ARGS[4:], says="v(phib)")
    # an extra supply edge 10 ns after an opening, before the reading
    opening = 1e-6 + 7 * HALF + LEADS[0]
    fails(sequence("blind_edge_in_hold.txt", slots(), extra_edges=(opening + 10e-9, opening + 500e-9)), *ARGS,
          says="falls between the opening")
    fails(sequence("blind_flat.txt", slots(), ripple=False), *ARGS, says="the supply has no edge")


@pytest.mark.parametrize("case, says", [
    ("empty.txt", "empty"), ("truncated.txt", "line 8"), ("garbled.txt", "line 6"), ("short_row.txt", "line 5"),
    ("one_row.txt", "truncated"), ("missing.txt", "cannot read"), ("step.txt", "v(phi)"),
])
def test_blind_broken_files(case, says):
    fails(CASES / case, *ARGS, says=says)


def test_blind_cut_sequence():
    plan = slots(KNOWN)
    whole = sequence("blind_whole.txt", plan).read_text()
    # cut mid-row: the reader refuses it
    fails(sequence("blind_cut.txt", plan, cut=len(whole) * 2 // 3), *ARGS, says="cut short")
    # the data end 5 ns after an opening: its hold ends before the reading
    opening = 1e-6 + 20 * HALF + LEADS[2]
    fails(sequence("blind_short.txt", plan, end=opening + 5e-9), *ARGS, says="ends before the delay")
