"""Writes doc/blind-window.md from the records that meas.blind left at each corner (--json)."""
import argparse
import sys
from pathlib import Path
from meas.wave import load_record

SIGNS = (("rise", "rising"), ("fall", "falling"))
# how far the bench's integration is from converged: the errors of the tt run moved by at most 0.04 mV
# between the trapezoidal and Gear methods at reltol 1e-6 (benches/blind.spice); a window set by an error
# closer than this to the band is marked
UNCERTAINTY_MV = 0.05


def load(path):
    """The record of one corner, or None where the run left none."""
    return load_record(path, ("band", "acquisitions", "windows"), "meas.blind_doc")


def describe(found, band_mv, leads):
    """The window in words: its lead, the next longer lead swept (in the band), and what sets it."""
    if found is None:
        return f"none: no sample errs by more than {band_mv:g} mV at any lead swept"
    bound = "at least " if found["at_longest"] else ""
    longer = [lead for lead in leads if lead > found["lead_ns"]]
    between = f" (in the band from {min(longer):g} ns)" if longer else ""
    edge = "rising" if found["sign"] == "rise" else "falling"
    error_mv = found["error"] * 1e3
    marginal = (f"; within {UNCERTAINTY_MV:g} mV of the band, the integration's uncertainty"
                if abs(error_mv) - band_mv < UNCERTAINTY_MV else "")
    return (f"{bound}{found['lead_ns']:g} ns{between}, set by the {edge} edge at {found['level']:g} V "
            f"({error_mv:+.3f} mV{marginal})")


def sample_leads(record, sign=None):
    return sorted({item["lead_ns"] for item in record["acquisitions"]
                   if item["kind"] == "sample" and sign in (None, item["sign"])})


def corner_section(corner, record):
    if record is None:
        return [f"## {corner}", "", "No record: the run failed (its log is in build/blind/).", ""]
    band_mv = record["band"] * 1e3
    samples = [item for item in record["acquisitions"] if item["kind"] == "sample"]
    references = [item for item in record["acquisitions"] if item["kind"] == "reference"]
    levels = sorted({item["level"] for item in samples})
    columns = [(sign, level) for sign, _ in SIGNS for level in levels]
    table = {}
    for item in samples:
        table.setdefault(item["lead_ns"], {}).setdefault((item["sign"], item["level"]), []).append(item["error"])
    lines = [f"## {corner}", "",
             f"Blind window: {describe(record['windows']['both'], band_mv, sample_leads(record))}.", "",
             f"- rising edges: {describe(record['windows']['rise'], band_mv, sample_leads(record, 'rise'))}",
             f"- falling edges: {describe(record['windows']['fall'], band_mv, sample_leads(record, 'fall'))}",
             "- references: " + ", ".join(
                 f"{item['level']:g} V {'rising' if item['sign'] == 'rise' else 'falling'} "
                 f"(edge {item['lead_ns'] / 1e3:g} us before) {item['held']:.6f} V"
                 for item in sorted(references, key=lambda item: (item["sign"] == "fall", item["level"]))),
             "",
             "Error of the held sample against its reference (mV); bold where it exceeds the band.", "",
             "| lead (ns) | " + " | ".join(f"{name} {level:g} V" for sign, name in SIGNS for level in levels) + " |",
             "|---:|" + "---:|" * len(columns)]
    for lead in sorted(table, reverse=True):
        cells = []
        for key in columns:
            values = table[lead].get(key, [])
            text = ", ".join(f"**{v * 1e3:+.3f}**" if abs(v) * 1e3 > band_mv else f"{v * 1e3:+.3f}" for v in values)
            cells.append(text or "-")
        lines.append(f"| {lead:g} | " + " | ".join(cells) + " |")
    return lines + [""]


def plot(records, band_mv, path):
    """Worst error over the levels against lead, each corner in its own panel, both edge signs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = [corner for corner, record in records.items() if record]
    fig, axes = plt.subplots(1, len(corners), figsize=(2.6 * len(corners), 2.8), sharey=True, squeeze=False)
    for ax, corner in zip(axes[0], corners):
        samples = [item for item in records[corner]["acquisitions"] if item["kind"] == "sample"]
        for (sign, name), style in zip(SIGNS, ("o-", "s--")):
            worst = {}
            for item in (item for item in samples if item["sign"] == sign):
                worst[item["lead_ns"]] = max(worst.get(item["lead_ns"], 0.0), abs(item["error"]) * 1e3)
            leads = sorted(worst)
            ax.plot(leads, [max(worst[lead], 1e-4) for lead in leads], style, ms=3, lw=1, label=f"{name} edge")
        ax.axhline(band_mv, color="k", lw=0.8, ls=":")
        ax.set_xscale("log")
        ax.set_yscale("log")
        ax.set_ylim(1e-3, 30)
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("edge lead before the opening (ns)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, which="major", lw=0.3)
    axes[0][0].set_ylabel("worst |error| over the levels (mV)", fontsize=8)
    axes[0][0].legend(fontsize=7, loc="upper right")
    fig.suptitle(f"Blind window: sample error against the supply edge's lead (dotted: {band_mv:g} mV)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.blind_doc", description=__doc__)
    parser.add_argument("records", nargs="+", metavar="CORNER=PATH", help="meas.blind's --json record of each corner")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--plot", help="writes the curves of every corner with a record to this PNG")
    args = parser.parse_args(argv)
    records = {}
    for text in args.records:
        corner, sep, path = text.partition("=")
        if not sep or not corner or not path:
            parser.error(f"expected CORNER=PATH, got '{text}'")
        records[corner] = load(path)
    bands = {record["band"] for record in records.values() if record}
    band_mv = bands.pop() * 1e3 if len(bands) == 1 else None
    if band_mv is None:
        raise SystemExit("meas.blind_doc: the corners' records disagree on the band, or none has a record")
    lines = ["# Blind window", "",
             f"Generated by `make blind-window` on commit {args.commit}. Do not edit: run the rule again.", "",
             "Each corner is one `signoff sim signoff/sardriverbuffer.toml blind --corner CORNER` on the core",
             "extracted from the drawn layout (build/extracted/sardrv_core.spice, `make extract`), with the kit's",
             "device models. The bench, benches/blind.spice, runs the sequence that benches/blind_sequence.py",
             "writes (benches/blind_sequence.spice), and meas/blind.py reads it.", "",
             "The sequence is the acquire bench's duty cycle: PD falls, 1 us later the gate closes for a 250 ns",
             "track onto a Cs that holds another level, opens, and PD rises 50 ns later. Each acquisition sits in",
             "its own half period of the fixture's 100 kHz, 20 mV square ripple (1 ns edges), whose edge leads the",
             "gate's opening by a set time (from the edge's 50 % point to the gate clock's 50 % point, read from",
             "the waveforms). The levels cycle 1.0, 1.3, 1.15 V while the edges alternate, so every level meets",
             "both edge signs at every lead, and every acquisition starts from the same state (Cs at the level",
             "before it in the cycle, the edge of the other sign in the sleep before).", "",
             "Error = the sample held 20 ns after the opening less the reference: an acquisition of the same",
             "level whose edge of the same sign falls 2.5 us before the opening, in the sleep, so that the gate's",
             "pedestal and the supply level during the hold are the same in both. The blind window is the",
             f"largest lead at which some acquisition errs by more than {band_mv:g} mV. From the next longer lead",
             "swept on, every sample is in the band, so an edge further before the opening than the window is",
             "safe; between the two leads the sweep does not say. \"At least\" marks a corner that errs at the",
             "longest lead swept. The leads from 300 to 1000 ns put the edge in the wake-up, before the track.", "",
             "The deck integrates at reltol 1e-6: the edge's recovery moves Cs by about a millivolt, and at the",
             "default 1e-3 the errors near the band came out up to 0.5 mV too large. At tt the trapezoidal and",
             f"Gear methods then agree within 0.04 mV; a window set by an error within {UNCERTAINTY_MV:g} mV of the",
             "band is marked so.", "",
             "| corner | blind window | rising edges | falling edges |", "|---|---|---|---|"]
    for corner, record in records.items():
        if record is None:
            lines.append(f"| {corner} | no record: the run failed | | |")
            continue
        window = record["windows"]
        short = {key: "none" if window[key] is None else
                 ("at least " if window[key]["at_longest"] else "") + f"{window[key]['lead_ns']:g} ns"
                 for key in ("both", "rise", "fall")}
        setter = window["both"]
        by = "" if setter is None else (f" ({'rising' if setter['sign'] == 'rise' else 'falling'}, "
                                        f"{setter['level']:g} V, {setter['error'] * 1e3:+.3f} mV"
                                        + (", marginal" if abs(setter["error"]) * 1e3 - band_mv < UNCERTAINTY_MV else "")
                                        + ")")
        lines.append(f"| {corner} | {short['both']}{by} | {short['rise']} | {short['fall']} |")
    lines.append("")
    if args.plot:
        plot(records, band_mv, args.plot)
        lines += [f"![Worst error over the levels against lead, at each corner]({Path(args.plot).name})", ""]
    for corner, record in records.items():
        lines += corner_section(corner, record)
    print("\n".join(lines).rstrip("\n"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
