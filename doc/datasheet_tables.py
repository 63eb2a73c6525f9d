"""Rewrites the generated blocks of doc/datasheet.md from a signoff run and the op bench (make datasheet).

    python3 doc/datasheet_tables.py --run RUN --commit C --op OPSPEC --here H doc/datasheet.md

RUN is the output folder of a whole `signoff run signoff/sardriverbuffer.toml` made on commit C (spec/values.csv,
spec/table.md and each bench's spec/BENCH/CORNER/ logs). OPSPEC holds op/CORNER/run.log from the op bench on
the schematic, run on commit H. --only rewrites some blocks, from a run that holds their benches alone:
offset (the transfer bench at every corner, and the offset and comp benches' samples at tt, which
--samples-run may take from another run of the same commit) and noise (the noise bench at every corner).
Only the text between '<!-- generated: NAME begin -->' and '<!-- generated: NAME end -->' is replaced.
"""
import argparse
import csv
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas.wave import printed  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CONFIG = os.path.join(ROOT, "signoff", "sardriverbuffer.toml")

# datasheet wording of each row: parameter, conditions
LABELS = {
    "ugb": ("Unity-gain bandwidth", "switch closed"),
    "pm": ("Phase margin", "switch closed"),
    "pm_open": ("Phase margin", "switch open"),
    "settle": ("Settling time to 0.9 mV at Cs", "0.3 V step, worse edge"),
    "psrr_100k": ("PSRR from VDD", "100 kHz"),
    "psrr_1m": ("PSRR from VDD", "1 MHz"),
    "offset_sigma": ("Input offset, sigma", "50 mismatch samples, IN = 1.15 V, fingers merged"),
    "wake": ("Wake-up time to 0.9 mV", "from PD falling, switch open"),
    "iq_active": ("Active supply current", "VDD and IBIAS"),
    "ipd": ("Power-down current", "VDD and IBIAS, PD high"),
    "acquire_tt": ("Acquisition error", "duty-cycled sequence"),
    "acquire": ("Acquisition error", "duty-cycled sequence"),
    "model_settle": ("Model settling time against transistors", "model and extracted core, same corner"),
    "model_settle_time": ("Model: settling time to 0.9 mV at Cs", "model, the step bench's sources"),
    "model_psrr_100k": ("Model: PSRR from VDD", "model, 100 kHz, worst level"),
    "model_wake": ("Model: wake-up time to 0.9 mV", "model, the wake bench's sources"),
    "rz_gm6": ("Rz gm6", "every input level"),
    "rz_gm6_mismatch": ("Rz gm6, each mismatch sample", "50 samples, every input level"),
    "nodes_floating": ("Nodes floating in power-down", "after 2 us of PD, two starts"),
    "servo_overshoot": ("Servo overshoot", "100 nA step into H, both edges"),
    "servo_offset_sigma": ("Servo offset V1 - V1R, sigma", "50 mismatch samples, IN = 1.15 V, fingers merged"),
    "wake_v1r_over_vdd": ("V1R - VDD after PD falls", "both wake-ups"),
    "wake_st_min": ("Servo tail node ST after PD falls", "both wake-ups, lowest"),
    "pm_mismatch": ("Phase margin, each mismatch sample", "30 samples, switch closed"),
    "psrr_100k_mismatch": ("PSRR at 100 kHz, each mismatch sample", "30 samples"),
    "out_noise": ("Output noise on Cs, integrated", "1 kHz to 1 GHz, IN = 1.15 V, .noise estimate"),
    "transfer_line": ("Deviation from the best straight line", "IN 1.0 to 1.3 V, least squares"),
}

# the transfer bench's levels, as meas.transfer names them
LEVELS = ((1.0, "vos_1000_mv"), (1.15, "vos_1150_mv"), (1.3, "vos_1300_mv"))
# the noise bench's spot densities
SPOTS = (("1 kHz", "noise_1k_nv"), ("1 MHz", "noise_1m_nv"), ("10 MHz", "noise_10m_nv"))

# figures that the benches print with no row: bench, log, name, parameter, unit, scale
PRINTED = [
    ("loop", "run.log", "ugb_open_mhz", "Unity-gain bandwidth, switch open", "MHz", 1),
    ("loop", "run.log", "gain_margin_db", "Gain margin, switch closed", "dB", 1),
    ("loop", "run.log", "gain_margin_open_db", "Gain margin, switch open", "dB", 1),
    ("step", "run.log", "gate_ohm", "The SAR gate's resistance (bench's gate, 10 uA)", "ohm", 1),
    ("wake", "post.log", "out_excursion_v", "OUT's largest excursion after PD falls (1 kohm source)", "V", 1),
    ("wake", "post.log", "err_after_entry_mv", "OUT's largest error after entering the 0.9 mV band", "mV", 1),
    ("comp", "run.log", "rz_ohm", "Rz (Mz at Vds = 0)", "ohm", 1),
    ("comp", "run.log", "gm6_ms", "gm6", "mS", 1),
    ("comp", "run.log", "tail_v", "Tail node", "V", 1),
    ("comp", "run.log", "m1_margin_v", "M1's Vds margin over 0.1 V", "V", 1),
    ("comp", "run.log", "m2_margin_v", "M2's Vds margin over 0.1 V", "V", 1),
    ("comp", "run.log", "gz_headroom_v", "Mz gate headroom (VDD - GZ)", "V", 1),
    ("supply", "run.log", "iq_ua", "Active supply current", "uA", 1),
    ("supply", "run.log", "ipd_na", "Power-down current", "nA", 1),
]


def fail(message):
    sys.exit(f"datasheet_tables: {message}")


def number(value):
    """Three significant figures, no exponent for the magnitudes a datasheet shows."""
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return "< 0.001" if value > 0 else "> -0.001"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def rows_of_config():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(os.path.join(ROOT, config["include"]), "rb") as handle:
        limits = tomllib.load(handle)
    return limits["spec"] + config.get("spec", [])


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        fail(f"no {path}: RUN must be the folder of a whole signoff run")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def read_status(run):
    """The run's own verdict on each row, from spec/table.md, by the row's description."""
    path = os.path.join(run, "spec", "table.md")
    status = {}
    try:
        lines = open(path).readlines()
    except OSError as error:
        fail(f"{path}: cannot read the run's table: {error.strerror}")
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[7]
    return status


def printed_if_run(path, name):
    """A figure's values from a log; a bench that a corner does not run has no log, and gives none."""
    return printed(path, name) if os.path.exists(path) else []


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if len(parts) == 2:
        return f"{spec['min']:g} to {spec['max']:g}"
    return parts[0]


def electrical(run, commit):
    values, status = read_values(run), read_status(run)
    lines = [
        "Generated by doc/datasheet_tables.py (`make datasheet`) from `signoff run signoff/sardriverbuffer.toml`",
        f"on commit {commit}, every figure on the core extracted from the drawn layout except the rows whose",
        "conditions say model: those are the behavioural model's (model/sardriverbuffer.va, its parameters",
        "taken by the model bench from the extracted core at the same corner). Min and max are over the",
        "four corners and the input levels and edges each bench uses, and typ is the tt corner (a range where the",
        "bench gives one value for each input level or edge). A row with mismatch samples gives the least and",
        "greatest sample. The mismatch samples are of the extracted netlist with each device's fingers merged",
        "into one instance (make extract); the kit's mismatch grows as an instance narrows, so the drawn",
        "fingers written one instance each spread wider. Do not edit: run the rule again.",
        "",
        "| parameter | conditions | min | typ (tt) | max | limit | unit | status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for spec in rows_of_config():
        name = spec["name"]
        parameter, conditions = LABELS.get(name, (spec["about"], ""))
        found = values.get(name, [])
        corners = spec.get("corners", list(CORNERS))
        low = typical = high = ""
        if spec.get("statistic") == "sigma":
            typical = number(found[0][1]) if found else ""
            conditions += ", tt"
        elif "samples" in spec:
            samples = [value for where, value in found if "sample" in where]
            if samples:
                low, high = number(min(samples)), number(max(samples))
            conditions += ", tt"
        else:
            at_tt = [value for where, value in found if where == "tt"]
            if at_tt:
                typical = span(at_tt)
            if found and corners != ["tt"]:
                low, high = number(min(v for _, v in found)), number(max(v for _, v in found))
            if corners != list(CORNERS):
                conditions += ", " + ", ".join(corners) + " only"
        verdict = status.get(spec["about"], "not in the run")
        if not found:
            verdict += " (no value)"
        if spec.get("stretch"):
            parameter = "Stretch: " + parameter.lower() if not parameter.startswith("PSRR") else \
                "Stretch: " + parameter
        lines.append(f"| {parameter} | {conditions} | {low} | {typical} | {high} | {limit_text(spec)} | "
                     f"{spec.get('unit', '')} | {verdict} |")
    return lines


def sample_values(run, bench, name):
    folder = os.path.join(run, "spec", bench)
    found = []
    for entry in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        if entry.startswith("tt_sample_"):
            found += printed_if_run(os.path.join(folder, entry, "run.log"), name)
    return found


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1))
    return mean, sigma


def per_corner(run, bench, log, name):
    """One printed value at each corner that has it."""
    found = {}
    for corner in CORNERS:
        values = printed_if_run(os.path.join(run, "spec", bench, corner, log), name)
        if len(values) > 1:
            fail(f"{bench} printed {name} {len(values)} times at {corner}")
        if values:
            found[corner] = values[0]
    return found


def corner_row(label, found, unit):
    return f"| {label} | " + " | ".join(number(found[c]) if c in found else "" for c in CORNERS) + f" | {unit} |"


def offsets(run, commit, samples_run):
    lines = [
        f"Generated by doc/datasheet_tables.py from the runs on commit {commit}, extracted core: the offset",
        "without mismatch (systematic), the gain error and the deviation from the best straight line from the",
        "transfer bench at every corner (IN swept from 1.0 to 1.3 V), and the samples from the offset and comp",
        "benches' fixed-seed mismatch samples at tt (IN = 1.15 V) on the extracted netlist with each device's",
        "fingers merged into one instance. The offset is OUT - IN.",
        "",
        "| figure | tt | ss_cold | ss_hot | ff_hot | unit |",
        "|---|---|---|---|---|---|",
    ]
    systematic = {}
    for level, name in LEVELS:
        systematic[level] = per_corner(run, "transfer", "post.log", name)
        if "tt" not in systematic[level]:
            fail(f"no {name} at tt from the transfer bench in {run}")
        lines.append(corner_row(f"Offset without mismatch (systematic), IN = {level:g} V", systematic[level], "mV"))
    lines.append(corner_row("Gain error, IN 1.0 to 1.3 V", per_corner(run, "transfer", "post.log", "gain_error_pct"),
                            "%"))
    lines.append(corner_row("Deviation from the best straight line", per_corner(run, "transfer", "post.log",
                                                                                 "line_dev_mv"), "mV"))
    for bench, name, label in (("offset", "vos_mv", "Offset"), ("comp", "servo_offset_mv", "Servo offset V1 - V1R")):
        found = sample_values(samples_run, bench, name)
        if len(found) < 2:
            fail(f"fewer than two mismatch samples of {name} in {samples_run}")
        mean, sigma = statistics(found)
        lines.append(f"| {label}, mean of {len(found)} samples | {number(mean)} | | | | mV |")
        lines.append(f"| {label}, sigma of {len(found)} samples | {number(sigma)} | | | | mV |")
        if bench == "offset":
            worst = abs(systematic[1.15]["tt"]) + 3 * sigma
            lines.append(f"| Offset at IN = 1.15 V, systematic plus 3 sigma | {number(worst)} | | | | mV |")
            lines.append(f"| Offset, largest of {len(found)} samples | {number(max(found, key=abs))} | | | | mV |")
    return lines


def noise(run, commit):
    lines = [
        f"Generated by doc/datasheet_tables.py from the noise bench's logs in the run on commit {commit},",
        "extracted core: .noise at Cs with the switch closed, PD low and IN at 1.15 V through 1 kohm.",
        "",
        "| corner | integrated, 1 kHz to 1 GHz (uV rms) | " + " | ".join(f"density at {f} (nV/sqrt(Hz))"
                                                               for f, _ in SPOTS) + " |",
        "|---|---|---|---|---|",
    ]
    total = per_corner(run, "noise", "run.log", "out_noise_uv")
    spots = [per_corner(run, "noise", "post.log", name) for _, name in SPOTS]
    if not total:
        fail(f"no out_noise_uv from the noise bench in {run}")
    for corner in CORNERS:
        if corner in total:
            lines.append(f"| {corner} | {number(total[corner])} | "
                         + " | ".join(number(spot[corner]) if corner in spot else "" for spot in spots) + " |")
    return lines


def other_figures(run, commit):
    lines = [
        f"Generated by doc/datasheet_tables.py from the logs of the signoff run on commit {commit} (extracted",
        "core): figures that the benches print and no row judges. Min and max are over the corners in the last",
        "column and the input levels and edges.",
        "",
        "| figure | min | typ (tt) | max | unit | corners |",
        "|---|---|---|---|---|---|",
    ]
    for bench, log, name, label, unit, scale in PRINTED:
        every, at_tt, where = [], [], []
        for corner in CORNERS:
            found = [v * scale for v in printed_if_run(os.path.join(run, "spec", bench, corner, log), name)]
            every += found
            if found:
                where.append(corner)
            if corner == "tt":
                at_tt = found
        if not every:
            continue
        lines.append(f"| {label} | {number(min(every))} | {span(at_tt) if at_tt else ''} | {number(max(every))} | "
                     f"{unit} | {', '.join(where)} |")
    return lines


def show_blocks(path):
    """Device parameters from ngspice's `show` tables, for each input level of the op bench."""
    levels, level, devices = {}, None, []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if re.match(r"level = \S+$", line.strip()):
            level = float(words[2])
            levels[level] = {}
            continue
        if level is None:
            continue
        if words[0] == "device":
            devices = words[1:]
            continue
        if len(words) == len(devices) + 1 and re.match(r"[a-z]+$", words[0]):
            for device, text in zip(devices, words[1:]):
                try:
                    levels[level].setdefault(device, {})[words[0]] = float(text)
                except ValueError:
                    pass
    return levels


def device(table, pattern, key, path):
    matches = [params[key] for name, params in table.items() if re.search(pattern, name) and key in params]
    if len(matches) != 1:
        fail(f"{path}: {len(matches)} devices match {pattern} with {key}")
    return matches[0]


def sizing(op, here, run_values):
    lines = [
        "Generated by doc/datasheet_tables.py from the op bench on the schematic (`signoff sim",
        f"signoff/sardriverbuffer.toml op --schematic` at every corner, commit {here}), because only the",
        "schematic keeps the device names; the measured UGB beside it is the signoff run's, extracted.",
        "CL is the 2 pF sampling capacitor alone, as the specification's relation takes it.",
        "",
        "| corner | IN (V) | gm1 (mS) | Cc (pF) | gm1/(2 pi Cc) (MHz) | UGB measured (MHz) | gm6 (mS) | "
        "gm6/(2 pi CL) (MHz) | p2/GBW | I_tail (uA) | SR = I_tail/Cc (V/us) | Cgs6 (fF) | Cc/Cgs6 | Cc/Cgg6 |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    ugb = {}
    for where, value in run_values.get("ugb", []):
        ugb.setdefault(where, []).append(value)  # IN = 1.0, 1.15, 1.3 V in the deck's order
    for corner in CORNERS:
        path = os.path.join(op, "op", corner, "run.log")
        if not os.path.exists(path):
            fail(f"no {path}; run make datasheet")
        for level, table in show_blocks(path).items():
            gm1 = (device(table, r"\.xpair\.xm1\.", "gm", path) + device(table, r"\.xpair\.xm2\.", "gm", path)) / 2
            gm6 = device(table, r"\.xstage2\.xm6\.", "gm", path)
            cgs6 = abs(device(table, r"\.xstage2\.xm6\.", "cgs", path))
            cgg6 = device(table, r"\.xstage2\.xm6\.", "cgg", path)
            tail = abs(device(table, r"\.xpair\.xm5\.", "id", path))
            cc = device(table, r"\.xcomp\.xcc\.", "capacitance", path)
            cl = device(table, r"^c\.xcs\.", "capacitance", path)
            gbw = gm1 / (2 * math.pi * cc)
            p2 = gm6 / (2 * math.pi * cl)
            levels = ugb.get(corner, [])
            index = {1.0: 0, 1.15: 1, 1.3: 2}.get(level)
            measured = number(levels[index]) if index is not None and len(levels) == 3 else ""
            lines.append(f"| {corner} | {level:g} | {number(gm1 * 1e3)} | {number(cc * 1e12)} | "
                         f"{number(gbw / 1e6)} | {measured} | {number(gm6 * 1e3)} | {number(p2 / 1e6)} | "
                         f"{number(p2 / gbw)} | {number(tail * 1e6)} | {number(tail / cc / 1e6)} | "
                         f"{number(cgs6 * 1e15)} | {number(cc / cgs6)} | {number(cc / cgg6)} |")
    return lines


def replace_block(text, name, lines):
    begin, end = f"<!-- generated: {name} begin -->", f"<!-- generated: {name} end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        fail(f"the datasheet needs exactly one pair of markers '{begin}' and '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


BLOCKS = ("electrical", "offset", "printed", "sizing", "noise")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="folder of a whole signoff run of sardriverbuffer.toml")
    parser.add_argument("--commit", required=True, help="the commit that run was made on")
    parser.add_argument("--op", help="spec folder of the op bench's run on the schematic")
    parser.add_argument("--here", help="the commit the op run was made on")
    parser.add_argument("--samples-run", help="folder of the run with the offset and comp samples (default: RUN)")
    parser.add_argument("--only", default=",".join(BLOCKS), help="blocks to rewrite, with commas between them")
    parser.add_argument("datasheet")
    args = parser.parse_args(argv)
    chosen = args.only.split(",")
    if not set(chosen) <= set(BLOCKS):
        parser.error(f"--only takes some of {', '.join(BLOCKS)}")
    if "sizing" in chosen and not (args.op and args.here):
        parser.error("the sizing block needs --op and --here")
    text = open(args.datasheet).read()
    if "electrical" in chosen:
        text = replace_block(text, "electrical", electrical(args.run, args.commit))
    if "offset" in chosen:
        text = replace_block(text, "offset", offsets(args.run, args.commit, args.samples_run or args.run))
    if "printed" in chosen:
        text = replace_block(text, "printed", other_figures(args.run, args.commit))
    if "sizing" in chosen:
        text = replace_block(text, "sizing", sizing(args.op, args.here, read_values(args.run)))
    if "noise" in chosen:
        text = replace_block(text, "noise", noise(args.run, args.commit))
    with open(args.datasheet, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
