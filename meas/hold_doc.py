"""Writes doc/hold.md from the records that meas.hold left at each corner and crossing (--json)."""
import argparse
import json
import sys
import tomllib
from pathlib import Path
from meas.wave import load_record

# beyond this an extrapolation of the droop says nothing: the rate is then a few uV/us or less
ESTIMATE_LIMIT = 100e-6
ORDERS = (("early", "PD 50 ns after the opening"), ("late", "PD after a 1 us conversion"))


def load(path):
    """The record of one corner, or None where the run left none."""
    record = load_record(path, ("band", "after", "conversion", "rate_from", "rate_to", "cases"), "meas.hold_doc")
    if record is None:
        return None
    for item in record["cases"]:
        for key in ("order", "level", "drop", "conversion", "rate", "leaves", "record", "end_drop"):
            if key not in item:
                raise SystemExit(f"meas.hold_doc: {path}: a case has no '{key}'")
    return record


def corners(config, seen=None):
    """{name: corner table} of a configuration and the files it includes, paths from the project's root."""
    seen = seen or set()
    if config in seen:
        return {}
    seen.add(config)
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"meas.hold_doc: {config}: {error}")
    found = {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found.update(corners(name, seen))
    found.update({corner["name"]: corner for corner in data.get("corner", [])})
    return found


def condition(corner):
    passives = f", R and C {corner['res']}" if "res" in corner else ""
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives}"


def us(seconds):
    return f"{seconds * 1e6:.3g}"


def estimate(item, band):
    """Seconds from the opening to the band's edge: measured, or at the droop rate beyond the record (inf if
    Cs does not fall)."""
    if item["leaves"] is not None:
        return item["leaves"]
    if item["rate"] <= 0:
        return float("inf")
    return item["record"] + (band - abs(item["end_drop"])) / item["rate"]


def hold_time(item, band):
    """The longest hold for the band, from the opening: measured, or beyond the record with the droop's estimate."""
    if item["leaves"] is not None:
        return us(item["leaves"])
    if item["rate"] <= 0:
        return f"more than {us(item['record'])} (Cs does not fall)"
    at_rate = estimate(item, band)
    if at_rate > ESTIMATE_LIMIT:
        return f"more than {us(item['record'])} (more than {ESTIMATE_LIMIT * 1e6:g} at the droop rate)"
    return f"more than {us(item['record'])} (about {at_rate * 1e6:.2g} at the droop rate)"


def summary_row(name, corner, record):
    if record is None:
        return f"| {name} | {condition(corner)} | no record: the run failed | | | | |"
    band, cases = record["band"], record["cases"]
    by_order = {order: [item for item in cases if item["order"] == order] for order, _ in ORDERS}
    droop = max(by_order["early"], key=lambda item: item["rate"])
    cells = [f"{droop['rate'] * 1e-3:.3g} ({droop['level']:g} V)"]
    for order, _ in ORDERS:
        most = max(by_order[order], key=lambda item: item["conversion"])
        cells.append(f"{most['conversion'] * 1e3:+.3f} ({most['level']:g} V)")
    for order, _ in ORDERS:
        shortest = min(by_order[order], key=lambda item: estimate(item, band))
        cells.append(f"{hold_time(shortest, band)} ({shortest['level']:g} V)")
    return f"| {name} | {condition(corner)} | " + " | ".join(cells) + " |"


def detail_rows(name, record):
    if record is None:
        return [f"| {name} | no record | | | | | | | |"]
    rows = []
    for order, _ in ORDERS:
        for item in sorted((item for item in record["cases"] if item["order"] == order), key=lambda item: item["level"]):
            drops = " | ".join(f"{item['drop'][key] * 1e3:+.3f}" for key in item["drop"])
            rows.append(f"| {name} | {order} | {item['level']:g} | {drops} | {item['conversion'] * 1e3:+.3f} | "
                        f"{item['rate'] * 1e-3:.3g} | {hold_time(item, record['band'])} |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.hold_doc", description=__doc__)
    parser.add_argument("records", nargs="+", metavar="CORNER=PATH", help="meas.hold's --json record of each corner")
    parser.add_argument("--config", action="append", required=True, help="configurations that define the corners")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    known = {}
    for config in args.config:
        known.update(corners(config))
    records = {}
    for text in args.records:
        name, sep, path = text.partition("=")
        if not sep or not name or not path:
            parser.error(f"expected CORNER=PATH, got '{text}'")
        if name not in known:
            raise SystemExit(f"meas.hold_doc: no corner '{name}' in {', '.join(args.config)}")
        records[name] = load(path)
    present = [record for record in records.values() if record]
    if not present:
        raise SystemExit("meas.hold_doc: no corner has a record")
    settings = {json.dumps([record[key] for key in ("band", "after", "conversion", "rate_from", "rate_to")])
                for record in present}
    if len(settings) != 1:
        raise SystemExit("meas.hold_doc: the records disagree on the band, the times or the droop's span")
    first = present[0]
    band_mv = first["band"] * 1e3
    after = ", ".join(f"{value * 1e6:g}" for value in first["after"])
    lines = ["# Hold through the SAR's gate", "",
             f"Generated by `make hold-record` on commit {args.commit}. Do not edit: run the rule again.", "",
             "Each row is one `signoff sim` of the hold bench (benches/hold.spice, read by meas/hold.py) on the core",
             "extracted from the drawn layout (build/extracted/sardrv_core.spice, `make extract`), with the kit's",
             "device models: the four locked corners from signoff/sardriverbuffer.toml and the crossings from",
             "signoff/sardriverbuffer_crossings.toml. No row judges these figures.", "",
             "Each case starts from the operating point in power-down. PD falls, 1 us later the fixture's gate",
             "closes for a 250 ns track, then opens, and PD rises either 50 ns after the opening (the acquire",
             "bench's order) or 1 us after it (after a 1 us conversion). In power-down OUT is pulled to VSS, so the",
             "open gate holds the whole sample across it, and its off-current moves Cs. The drop is Cs's value 20 ns",
             f"after the opening less its value later, positive where Cs falls: at {after} us after PD's rise, and",
             f"{first['conversion'] * 1e6:g} us after the opening, what a {first['conversion'] * 1e6:g} us conversion sees.",
             f"The droop rate is the least-squares slope of Cs from {first['rate_from'] * 1e6:g} to "
             f"{first['rate_to'] * 1e6:g} us after PD's rise. The longest",
             f"hold is the time from the opening until Cs first leaves {band_mv:g} mV of its value 20 ns after the",
             "opening. Where Cs stays within the band to the end of the record, the page gives the record's length",
             "and, as an estimate only, the time that the droop rate would take to use up the rest of the band",
             f"(given up to {ESTIMATE_LIMIT * 1e6:g} us).", "",
             "The droop is the SAR gate's own: the fixture's gate is a low-threshold transmission gate (nfet 10/0.15",
             "in two fingers, pfet 20/0.35 in four, both lvt), and its subthreshold current hardly depends on its",
             "drain voltage once that is more than a few thermal voltages. These figures hold for that gate as",
             "drawn: a low-threshold gate's off-current depends on how it is fingered in the kit's models, so a",
             "SAR's own gate sets the figure that a design sees.", "",
             "| corner | process, VDD, T | droop, PD 50 ns after (mV/us) | drop 1 us after the opening, "
             "PD 50 ns after (mV) | the same, PD after the conversion (mV) | longest hold, PD 50 ns after (us) | "
             "the same, PD after the conversion (us) |",
             "|---|---|---:|---:|---:|---|---|"]
    for name, record in records.items():
        lines.append(summary_row(name, known[name], record))
    lines += ["", "Each cell names the input level of the worst case. Every case:", "",
              "| corner | order | IN (V) | " + " | ".join(f"drop {value * 1e6:g} us after PD (mV)"
                                                        for value in first["after"])
              + f" | drop {first['conversion'] * 1e6:g} us after the opening (mV) | droop (mV/us) | longest hold (us) |",
              "|---|---|---:|" + "---:|" * (len(first["after"]) + 2) + "---|"]
    for name, record in records.items():
        lines += detail_rows(name, record)
    lines += ["", "Orders: " + "; ".join(f"{order}, {text}" for order, text in ORDERS) + "."]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
