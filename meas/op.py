"""Region table of every transistor from the op bench's ngspice log (`show all : vgs vth vds vdsat id`).

    python3 -m meas.op RUN.log [--title TEXT]

Prints, for each input level, one markdown row a device: |Vgs|, |Vth|, |Vds|, Vdsat, Id, its inversion
(weak: |Vgs| below |Vth|; strong: |Vgs| above |Vth| + 0.1 V; moderate between) and its region: off (|Id|
under 10 nA), saturated (|Vds| at least Vdsat + 50 mV) or triode. Switches that are on in the active state
read triode by design; the table says which device it is, not whether that is right. A log with no level
or no device block is an error.
"""
import argparse
import re
import sys

KEYS = ("device", "vgs", "vth", "vds", "vdsat", "id")


def parse(text):
    levels = {}
    level = None
    block = {}
    for line in text.splitlines():
        m = re.match(r"\s*level = (\S+)", line)
        if m:
            level = m.group(1)
            levels[level] = []
            continue
        words = line.split()
        if not words or level is None or words[0] not in KEYS:
            continue
        block[words[0]] = words[1:]
        if words[0] == "id":
            devices = block.get("device", [])
            for k, name in enumerate(devices):
                if not name.startswith("m."):
                    continue
                try:
                    row = {key: float(block[key][k]) for key in KEYS[1:]}
                except (KeyError, IndexError, ValueError) as e:
                    raise SystemExit(f"meas.op: unparsed values for {name}: {e}")
                row["name"] = re.sub(r"\.ms.*$", "", name[2:]).replace("xdut.", "")
                levels[level].append(row)
            block = {}
    if not levels or not all(levels.values()):
        raise SystemExit("meas.op: no level or no device block in the log")
    return levels


def inversion(row):
    over = abs(row["vgs"]) - abs(row["vth"])
    return "weak" if over < 0 else "strong" if over > 0.1 else "moderate"


def region(row):
    if abs(row["id"]) < 10e-9:
        return "off"
    if abs(row["vds"]) >= row["vdsat"] + 0.05:
        return "saturated"
    return "triode"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("log")
    ap.add_argument("--title", default="")
    a = ap.parse_args(argv)
    levels = parse(open(a.log).read())
    for level, rows in levels.items():
        print(f"\n{a.title} IN = {level} V\n")
        print("| device | abs Vgs (V) | abs Vth (V) | abs Vds (V) | Vdsat (V) | Id (uA) | inversion | region |")
        print("|---|---|---|---|---|---|---|---|")
        for r in sorted(rows, key=lambda r: r["name"]):
            print(f"| {r['name']} | {abs(r['vgs']):.3f} | {abs(r['vth']):.3f} | {abs(r['vds']):.3f} | "
                  f"{r['vdsat']:.3f} | {abs(r['id']) * 1e6:.2f} | "
                  f"{inversion(r) if region(r) != 'off' else ''} | {region(r)} |")


if __name__ == "__main__":
    sys.exit(main())
