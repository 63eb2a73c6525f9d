"""The long SAR record: thousands of duty-cycled acquisitions on the behavioural model at one corner.

A command bench of signoff/sardriverbuffer.toml (bench "sar_record", no row; `make sar-record` runs it at
every corner). It writes its deck in $SIGNOFF_DIR: the corner's header, the project's fixture (rippled
supply, IBIAS mirror, low-threshold sampling gate, 2 pF MIM), the model's card for the corner
(model/cards/CORNER.spice) and one instance of the model in place of the macro. The sequence:

1. references, awake: for each level of a grid over 1.0 to 1.3 V and each half of the ripple, a 3.6 us
   track that holds no supply edge, then the gate opens half a microsecond before the next edge;
2. the record: PD falls, 1 us later the gate closes onto Cs (holding the previous sample) for 250 ns,
   opens, and PD rises 50 ns later; the next level, drawn uniformly from 1.0 to 1.3 V, is set 100 ns
   after that, and PD falls again after a sleep drawn uniformly from 0.5 to 1.5 us. The sleeps are not
   a multiple of the ripple's half period, so the openings fall at every phase of the ripple and some
   supply edges land inside track windows, some just before an opening.

Each sample is read DELAY after its opening and referred to the references (meas.sar). Figures printed:
sar_count, sar_max_mv, sar_p99_mv, sar_p50_mv, sar_rms_mv, sar_clear_max_mv (samples with no supply edge
within CLEAR before the opening nor between the opening and the reading), sar_over_count (samples beyond
0.9 mV). Every sample goes to sar.csv.
"""
import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas.sar import errors, readings, reference_table, summary
from meas.wave import MeasError, read

ROOT = Path(__file__).resolve().parents[1]
# Named seeds: the record's levels and its sleeps, each its own stream, so that the first N acquisitions of
# a longer record are those of a shorter one (the cross-check on the core runs the first 500)
LEVELS_SEED = 250_1013  # "sar_levels"
SLEEPS_SEED = 250_1014  # "sar_sleeps"
LOW, HIGH = 1.0, 1.3
GRID = np.round(np.linspace(LOW, HIGH, 7), 6)
RIPPLE_DELAY = 0.5e-6
WAKE, TRACK, SLEEP_AFTER, INPUT_AFTER = 1e-6, 250e-9, 50e-9, 100e-9
SLEEP = (0.5e-6, 1.5e-6)
REF_CHANGE, REF_CLOSE, REF_OPEN = 0.2e-6, 0.9e-6, 4.5e-6  # after the half period's edge
RISE, CLOCK = 1e-9, 0.5e-9
DELAY = 20e-9          # reading after the opening, as the acquire bench
CLEAR = 50e-9          # the acquire rows keep supply edges at least this far before an opening
BAND = 0.9e-3
STATES_IN_ORDER = ("first", "second")  # each grid level is referred once in each half of the ripple


class Pwl:
    def __init__(self, value):
        self.points = [(0.0, value)]
        self.value = value

    def step(self, time, value, rise):
        if time <= self.points[-1][0]:
            raise ValueError(f"pwl step at {time:.12g} s is not after {self.points[-1][0]:.12g} s")
        self.points += [(time, self.value), (time + rise, value)]
        self.value = value

    def spice(self):
        body = "\n".join(f"+ {t:.12g} {v:.9g}" for t, v in self.points)
        return f"pwl(\n{body}\n+ )"


def sequence(count, half, vdd, levels_rng, sleeps_rng):
    """Sources and the plan of readings: references first, then count samples."""
    insrc, pd, phi, phib = Pwl(GRID[0]), Pwl(0.0), Pwl(0.0), Pwl(vdd)
    plan = []

    def acquire(close, opening, level, kind):
        phi.step(close, vdd, CLOCK)
        phib.step(close, 0.0, CLOCK)
        phi.step(opening, 0.0, CLOCK)
        phib.step(opening, vdd, CLOCK)
        plan.append(dict(kind=kind, level=float(level), opening=opening))

    # references: half period k starts at edge k; even k follow a rising edge (the ripple's high half)
    k = 1
    for level in GRID:
        for _ in STATES_IN_ORDER:
            edge = RIPPLE_DELAY + k * half
            if level != insrc.value:
                insrc.step(edge + REF_CHANGE, level, RISE)
            acquire(edge + REF_CLOSE, edge + REF_OPEN, level, "reference")
            k += 1
    t = RIPPLE_DELAY + k * half - 0.2e-6
    pd.step(t, vdd, RISE)                        # asleep before the record
    levels = levels_rng.uniform(LOW, HIGH, count)
    sleeps = sleeps_rng.uniform(*SLEEP, count)
    t += 0.1e-6
    insrc.step(t, levels[0], RISE)
    t += sleeps[0]
    for n in range(count):
        pd.step(t, 0.0, RISE)                    # wake
        close = t + WAKE
        opening = close + TRACK
        acquire(close, opening, levels[n], "sample")
        t = opening + SLEEP_AFTER
        pd.step(t, vdd, RISE)                    # asleep
        if n + 1 < count:
            insrc.step(t + INPUT_AFTER, levels[n + 1], RISE)
            t += sleeps[n + 1]
    stop = t + 0.2e-6
    return {"in": insrc, "pd": pd, "phi": phi, "phib": phib}, plan, stop


def supply_edges(half, stop):
    k_max = int((stop - RIPPLE_DELAY) / half) + 1
    return RIPPLE_DELAY + half * np.arange(k_max + 1)


def state_at(times, half):
    """The ripple's half at each time: edge k (at RIPPLE_DELAY + k half) rises for even k."""
    k = np.floor((np.asarray(times) - RIPPLE_DELAY - RISE / 2) / half)
    return ["none" if kk < 0 else ("high" if kk % 2 == 0 else "low") for kk in k]


def deck(sources, stop, header, netlist, card):
    """The model's deck, or with card None the same sequence on the transistors (the macro around the
    core of $SIGNOFF_NETLIST)."""
    lines = ["* sardriverbuffer long SAR record (written by records/sar.py)",
             f".include {header}",
             f".include {ROOT / 'benches' / 'fixture.spice'}",
             f".include {netlist}",
             f".param supply_start=1 supply_ramp=1n ripple_delay={RIPPLE_DELAY}",
             "* a supply edge's recovery moves Cs by about a millivolt: at the default reltol the errors near the",
             "* band come out up to 0.5 mV too large (doc/blind-window.md)",
             ".options reltol=1e-5"]
    if card is None:
        lines += [f".include {ROOT / 'cells' / 'sardriverbuffer.spice'}",
                  "xdut vdd vss in out pd ibias sardriverbuffer"]
    else:
        lines += ["* the core is listed for the run, not instanced: the model stands for the macro",
                  f".include {card}",
                  "nbuf vdd vss in out pd ibias sardrv_model"]
    for name, source in sources.items():
        lines.append(f"v{name}src {name}src 0 {source.spice()}")
    lines += [".control",
              "set noaskquit",
              "set wr_singlescale",
              "set wr_vecnames",
              "save cs vdd",
              f"tran 10n {stop:.12g} 0 10n",
              "wrdata sar.txt v(cs) v(vdd)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def measure(wave_path, plan, half):
    wave = read(wave_path)
    wave.expect_axis("time")
    t, cs = wave.x, wave["v(cs)"]
    at_read = np.array([item["opening"] + DELAY for item in plan])
    held = readings(t, cs, at_read)
    states = state_at(at_read, half)
    if "none" in states:
        raise MeasError("a reading falls before the first supply edge")
    refs = [i for i, item in enumerate(plan) if item["kind"] == "reference"]
    samples = [i for i, item in enumerate(plan) if item["kind"] == "sample"]
    table = reference_table([plan[i]["level"] for i in refs], [states[i] for i in refs], held[refs])
    err = errors(table, [plan[i]["level"] for i in samples], [states[i] for i in samples], held[samples])
    edges = supply_edges(half, t[-1] + half)
    leads, lags = [], []
    for i in samples:
        opening = plan[i]["opening"]
        leads.append(opening - edges[edges <= opening][-1])
        lags.append(edges[edges > opening][0] - opening)
    leads, lags = np.array(leads), np.array(lags)
    # clear: no edge within CLEAR before the opening, nor between the opening and the reading (an edge
    # there moves the held sample through the gate's own junctions, not through the macro)
    clear = (leads >= CLEAR) & (lags > DELAY + RISE)
    rows = [dict(n=n, opening_s=plan[i]["opening"], level_v=plan[i]["level"], state=states[i],
                 lead_ns=leads[n] * 1e9, lag_ns=lags[n] * 1e9, clear=int(clear[n]), error_mv=err[n] * 1e3)
            for n, i in enumerate(samples)]
    return summary(err, leads, clear, BAND), rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="records.sar", description=__doc__.splitlines()[0])
    parser.add_argument("--count", type=int, default=2000, help="acquisitions in the record")
    parser.add_argument("--card", help="the model's card (default: model/cards/$SIGNOFF_CORNER.spice)")
    parser.add_argument("--transistors", action="store_true",
                        help="the same sequence on the transistors (a short cross-check, not the record)")
    args = parser.parse_args(argv)
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        half = 0.5 / float(os.environ["SIGNOFF_RIPPLE_HZ"])
    except (KeyError, ValueError) as error:
        print(f"records.sar: the signoff environment is incomplete: {error}", file=sys.stderr)
        return 2
    card = Path(args.card) if args.card else ROOT / "model" / "cards" / f"{corner}.spice"
    if args.transistors:
        card = None
    elif not card.is_file():
        print(f"records.sar: no model card {card} (make model-cards)", file=sys.stderr)
        return 2
    sources, plan, stop = sequence(args.count, half, vdd, np.random.default_rng(LEVELS_SEED),
                                   np.random.default_rng(SLEEPS_SEED))
    (run_dir / "sar.sp").write_text(deck(sources, stop, header, netlist, card and card.resolve()))
    for stale in ("sar.txt", "sar.log"):
        (run_dir / stale).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "-o", "sar.log", "sar.sp"], cwd=run_dir)
    log = (run_dir / "sar.log").read_text(errors="replace") if (run_dir / "sar.log").exists() else ""
    failed = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "aborted" in line.lower()]
    if done.returncode != 0 or failed or not (run_dir / "sar.txt").is_file():
        why = failed[0].strip() if failed else f"exit {done.returncode}"
        print(f"records.sar: ngspice failed ({why}); see {run_dir / 'sar.log'}", file=sys.stderr)
        return 1
    try:
        figures, rows = measure(run_dir / "sar.txt", plan, half)
    except MeasError as error:
        print(f"records.sar: {error}", file=sys.stderr)
        return 1
    with open(run_dir / "sar.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    print(f"# {'transistors' if card is None else 'model card ' + str(card)}, {args.count} acquisitions, seed sar_levels")
    for name in ("count", "max_mv", "p99_mv", "p50_mv", "rms_mv", "mean_mv", "clear_max_mv", "over_count",
                 "worst_lead_ns"):
        print(f"sar_{name} = {figures[name]:.6g}")
    print("# leads of samples beyond the band (ns): " + ", ".join(f"{x:.1f}" for x in figures["over_leads_ns"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
