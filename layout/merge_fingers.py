"""Write Magic's merged extraction of sardrv_core as multi-finger devices.

ext2spice 'merge aggressive' writes N parallel fingers as one instance with M=N and the finger's
own w, ad, as, pd and ps. The kit's mismatch scales with 1/sqrt(l * w * mult) of an instance, so an
M=N instance would carry one finger's mismatch over the whole device. This writes the same device as
the schematic does: w and the junction terms times N, nf = N. Capacitors pass through unchanged.

Where a device's source and drain are one net (the dummy MDM, the pair's dummies), Magic gives that
net's whole diffusion to the source of one finger and none to the others' sources, and the merged line
carries that finger's terms: its as and ps are then the device's whole, taken once, and only ad and pd
are a finger's.

    python3 layout/merge_fingers.py IN.spice OUT.spice
"""
import re
import sys

HEADER = "* sardrv_core extracted from build/layout/sardrv_core.mag, written by layout/merge_fingers.py\n"


def scale(value, n):
    return f"{float(value) * n:.6g}"


def convert(line):
    if not line.startswith("X") or " M=" not in line:
        return line
    words = line.split()
    n = None
    out = []
    for w in words:
        m = re.fullmatch(r"M=(\d+)", w)
        if m:
            n = int(m.group(1))
        else:
            out.append(w)
    if n is None:
        raise SystemExit(f"merge_fingers: no whole M in: {line.strip()}")
    if any(w.startswith("nf=") for w in out):
        raise SystemExit(f"merge_fingers: an instance with both M and nf: {line.strip()}")
    scaled = ("w", "ad", "as", "pd", "ps")
    if out[1] == out[3]:
        scaled = ("w", "ad", "pd")
    result = []
    for w in out:
        key, eq, value = w.partition("=")
        if eq and key in scaled:
            result.append(f"{key}={scale(value, n)}")
        else:
            result.append(w)
    result.append(f"nf={n}")
    return " ".join(result) + "\n"


def main(src, dst):
    lines = open(src).read().splitlines(keepends=True)
    if not any(l.startswith(".subckt sardrv_core_flat ") for l in lines):
        raise SystemExit(f"merge_fingers: {src} holds no subckt sardrv_core_flat")
    text = [HEADER]
    for line in lines:
        line = line.replace("sardrv_core_flat", "sardrv_core")
        text.append(convert(line))
    open(dst, "w").write("".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
