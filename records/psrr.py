"""PSRR spectra, 1 kHz to 100 MHz, of the behavioural model and of the extracted core at one corner.

A command bench of signoff/sardriverbuffer.toml (bench "psrr_spectra", no row; `make psrr-spectra` runs it
at every corner). Both decks are the psrr bench's: unity gain, switch closed, the AC source on the supply
behind the fixture's 1 ohm, IN at 1.0, 1.15 and 1.3 V; one has the model (model/cards/CORNER.spice) in
the macro's place, the other the macro around the core of $SIGNOFF_NETLIST. Writes
psrr_{model,core}_{1.0,1.15,1.3}.txt in $SIGNOFF_DIR and prints, for each decade point, the worst of the
three levels: model_psrr_1k_db ... core_psrr_100m_db.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from meas.psrr import psrr_db
from meas.wave import MeasError, read

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ("1.0", "1.15", "1.3")
POINTS = {"1k": 1e3, "10k": 1e4, "100k": 1e5, "1m": 1e6, "10m": 1e7, "100m": 1e8}


def deck(dut, header, netlist, card):
    lines = [f"* sardriverbuffer PSRR spectrum, {dut} (written by records/psrr.py)",
             f".include {header}",
             f".include {ROOT / 'benches' / 'fixture.spice'}",
             f".include {netlist}",
             ".param supply_start=1 supply_ramp=1n ripple_delay=1u",
             ".param level=1.15",
             "vinsrc insrc 0 {level}",
             "vpdsrc pdsrc 0 0",
             "vphisrc phisrc 0 {vdd}",
             "vphibsrc phibsrc 0 0"]
    if dut == "model":
        lines += [f".include {card}", "nbuf vdd vss in out pd ibias sardrv_model"]
    else:
        lines += [f".include {ROOT / 'cells' / 'sardriverbuffer.spice'}", "xdut vdd vss in out pd ibias sardriverbuffer"]
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    for level in LEVELS:
        lines += [f"alterparam level = {level}", "reset", "alter @vsupply[acmag] = 1",
                  "ac dec 20 1k 100meg", f"wrdata psrr_{dut}_{level}.txt v(out) v(vdd)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(run_dir, dut, text):
    name = f"psrr_{dut}"
    (run_dir / f"{name}.sp").write_text(text)
    for level in LEVELS:
        (run_dir / f"{name}_{level}.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=run_dir)
    log = (run_dir / f"{name}.log").read_text(errors="replace") if (run_dir / f"{name}.log").exists() else ""
    failed = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "aborted" in line.lower()]
    missing = [level for level in LEVELS if not (run_dir / f"{name}_{level}.txt").is_file()]
    if done.returncode or failed or missing:
        why = failed[0].strip() if failed else f"exit {done.returncode}, missing levels {missing}"
        raise MeasError(f"ngspice failed on the {dut} ({why}); see {run_dir / (name + '.log')}")


def spectrum_points(run_dir, dut):
    worst = {}
    for level in LEVELS:
        wave = read(run_dir / f"psrr_{dut}_{level}.txt")
        wave.expect_axis("frequency")
        for key, frequency in POINTS.items():
            value = psrr_db(wave.x, wave["v(out)"], wave["v(vdd)"], frequency)
            worst[key] = min(worst.get(key, value), value)
    return worst


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"records.psrr: the signoff environment is incomplete: {error}", file=sys.stderr)
        return 2
    card = ROOT / "model" / "cards" / f"{corner}.spice"
    if not card.is_file():
        print(f"records.psrr: no model card {card} (make model-cards)", file=sys.stderr)
        return 2
    try:
        figures = {}
        for dut in ("model", "core"):
            run(run_dir, dut, deck(dut, header, netlist, card.resolve()))
            figures[dut] = spectrum_points(run_dir, dut)
    except MeasError as error:
        print(f"records.psrr: {error}", file=sys.stderr)
        return 1
    print(f"# model card {card}; worst of IN = {', '.join(LEVELS)} V at each point")
    for dut in ("model", "core"):
        for key in POINTS:
            print(f"{dut}_psrr_{key}_db = {figures[dut][key]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
