"""The datasheet's plots, from the benches' output files of a signoff sim run (make plots, make noise-plot)."""
import argparse
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas.settle import BENCH, settle_time  # noqa: E402
from meas.wave import MeasError, final_value, lone_edges, printed, read  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BAND, WINDOW, FINAL_SPAN = BENCH["band"], BENCH["window"], BENCH["final_span"]  # the step and wake benches'
DPI = 100
TYPICAL = dict(linestyle="-", linewidth=1.4)
WORST = dict(linestyle="--", linewidth=1.2)


def worst_corner(spec, bench, log, name, pick):
    """The corner other than tt whose printed figure is the worst (pick = min or max)."""
    found = {}
    for corner in CORNERS[1:]:
        path = os.path.join(spec, bench, corner, log)
        values = printed(path, name)
        if not values:
            raise MeasError(f"{path}: no {name}")
        found[corner] = pick(values)
    return pick(found, key=found.get)


def bench_file(spec, bench, corner, name):
    path = os.path.join(spec, bench, corner, name)
    if not os.path.exists(path):
        sys.exit(f"plots: no {path}; run make plots")
    return path


def title(fig, text, worst, figure, bench, commit):
    runs = f"tt (solid) and {worst} (dashed, the worst {figure})"
    fig.suptitle(f"{text}\n{runs}\nextracted core, signoff sim {bench} on commit {commit}", fontsize=9)


def save(fig, path):
    """A 64-colour palette PNG: a third of the size of the full-colour one, and the lines read the same."""
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI)
    plt.close(fig)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    print(f"{path}: {os.path.getsize(path) // 1024} kB")


def decimate(x, ys, points=3000):
    """Every n-th sample, so that the PNG stays small; the lines keep their shape at this width."""
    step = max(1, len(x) // points)
    return x[::step], [y[::step] for y in ys]


# loop gain, IN = 1.15 V, switch closed and open
def plot_loop(spec, commit, out):
    worst = worst_corner(spec, "loop", "run.log", "pm_deg", min)
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(7.5, 6.2), sharex=True)
    for corner, style in (("tt", TYPICAL), (worst, WORST)):
        for switch, color in (("closed", "tab:blue"), ("open", "tab:orange")):
            wave = read(bench_file(spec, "loop", corner, f"loop_1.15_{switch}.txt"))
            f = wave.x
            gain.semilogx(f, wave["tdb"], color=color, label=f"{corner}, switch {switch}", **style)
            phase.semilogx(f, wave["tph"], color=color, **style)
    notes = []
    for corner in ("tt", worst):
        log = os.path.join(spec, "loop", corner, "run.log")
        ugb, pm = printed(log, "ugb_mhz"), printed(log, "pm_deg")
        ugb_open, pm_open = printed(log, "ugb_open_mhz"), printed(log, "pm_open_deg")
        if not len(ugb) == len(pm) == len(ugb_open) == len(pm_open) == 3:
            raise MeasError(f"{log}: expected the loop figures at three input levels")
        # the deck runs IN = 1.0, 1.15, 1.3 V in this order
        notes.append(f"{corner}: closed {ugb[1]:.1f} MHz, PM {pm[1]:.1f} deg; "
                     f"open {ugb_open[1]:.1f} MHz, PM {pm_open[1]:.1f} deg")
        if corner == "tt":
            for f_mhz, margin, color in ((ugb[1], pm[1], "tab:blue"), (ugb_open[1], pm_open[1], "tab:orange")):
                gain.plot(f_mhz * 1e6, 0, "o", color=color, markersize=4)
                phase.plot(f_mhz * 1e6, margin - 180, "o", color=color, markersize=4)
    phase.text(0.02, 0.05, "\n".join(notes), transform=phase.transAxes, fontsize=8,
               bbox=dict(facecolor="white", edgecolor="gray", linewidth=0.5))
    gain.axhline(0, color="gray", linewidth=0.6)
    phase.axhline(-180, color="gray", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_ylim(-60, 70)
    phase.set_ylim(-300, 30)
    phase.set_yticks(range(-270, 31, 45))
    phase.set_xlim(1e3, 2e9)
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    gain.legend(fontsize=8, loc="lower left")
    title(fig, "Loop gain at INN (Middlebrook), IN = 1.15 V, 2 pF through the gate", worst, "phase margin",
          "loop", commit)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    save(fig, os.path.join(out, "loop_gain.png"))


def settle_and_final(t, v, t0):
    """The step and wake benches' measures: the last exit from the band after t0, and the final value."""
    return settle_time(t, v, t0, WINDOW, FINAL_SPAN, BAND), final_value(t, v, t0, WINDOW, FINAL_SPAN)[1]


# 0.3 V steps at Cs, both edges, with the 0.9 mV band
def plot_step(spec, commit, out):
    worst = worst_corner(spec, "step", "post.log", "settle_ns", max)
    fig, axes = plt.subplots(2, 2, figsize=(9, 6.2), sharex=True)
    for corner, style in (("tt", TYPICAL), (worst, WORST)):
        wave = read(bench_file(spec, "step", corner, "step.txt"))
        t, trigger, cs = wave.x, wave["v(insrc)"], wave["v(cs)"]
        for column, (t0, kind) in enumerate(lone_edges(t, trigger, "both", WINDOW)):
            settle, final = settle_and_final(t, cs, t0)
            inside = (t >= t0 - 20e-9) & (t <= t0 + 300e-9)
            tn, (vin, vcs) = decimate((t[inside] - t0) * 1e9, [trigger[inside], cs[inside]])
            top, bottom = axes[0][column], axes[1][column]
            top.plot(tn, vin, color="gray", **style, label=f"IN source, {corner}")
            top.plot(tn, vcs, color="tab:blue", **style, label=f"Cs, {corner}")
            bottom.plot(tn, (vcs - final) * 1e3, color="tab:blue", **style,
                        label=f"{corner}: {settle * 1e9:.1f} ns")
            bottom.axvline(settle * 1e9, color="tab:red", linewidth=0.8, **{k: v for k, v in style.items()
                                                                               if k == "linestyle"})
            top.set_title(f"{'rising' if kind == 'rise' else 'falling'} edge, 1.0 V to 1.3 V"
                          if kind == "rise" else "falling edge, 1.3 V to 1.0 V", fontsize=9)
    for column in range(2):
        bottom = axes[1][column]
        bottom.axhspan(-BAND * 1e3, BAND * 1e3, color="tab:green", alpha=0.15, label="0.9 mV band")
        bottom.set_ylim(-5, 5)
        bottom.set_xlabel("time after the input edge (ns)")
        bottom.legend(fontsize=8, loc="upper right")
        axes[0][column].legend(fontsize=7, loc="center right")
        for axis in axes[:, column]:
            axis.grid(True, linewidth=0.3)
            axis.set_xlim(-20, 300)
    axes[0][0].set_ylabel("voltage (V)")
    axes[1][0].set_ylabel("Cs - final value (mV)")
    title(fig, "0.3 V input steps at the sampling capacitor, switch closed (red: last exit from the band)",
          worst, "settling", "step", commit)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    save(fig, os.path.join(out, "step.png"))


def psrr_curve(path):
    wave = read(path)
    return wave.x, -20 * np.log10(np.abs(wave["v(out)"]) / np.abs(wave["v(vdd)"]))


# PSRR against frequency at the three input levels; a model curve may be laid over it
def plot_psrr(spec, commit, out, model=None, model_label="model"):
    worst = worst_corner(spec, "psrr", "post.log", "psrr_100k_db", min)
    fig, axis = plt.subplots(figsize=(7.5, 4.8))
    colors = {"low": "tab:blue", "mid": "tab:green", "high": "tab:red"}
    levels = {"low": "1.0 V", "mid": "1.15 V", "high": "1.3 V"}
    for corner, style in (("tt", TYPICAL), (worst, WORST)):
        for level, color in colors.items():
            f, db = psrr_curve(bench_file(spec, "psrr", corner, f"psrr_{level}.txt"))
            axis.semilogx(f, db, color=color, label=f"{corner}, IN = {levels[level]}", **style)
    if model:
        f, db = psrr_curve(model)
        axis.semilogx(f, db, color="black", linestyle=":", linewidth=1.6, label=model_label)
    axis.plot([1e5], [36], "v", color="black", markersize=7, label="limits: 36 dB at 100 kHz, 20 dB at 1 MHz")
    axis.plot([1e6], [20], "v", color="black", markersize=7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR from VDD (dB)")
    axis.set_xlim(1e3, 1e8)
    axis.set_ylim(0, 80)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left", ncol=2)
    title(fig, "PSRR from VDD to OUT, unity gain, switch closed", worst, "PSRR at 100 kHz", "psrr", commit)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    save(fig, os.path.join(out, "psrr.png"))


# wake-up: PD falls after sleep, switch open
def plot_wake(spec, commit, out):
    worst = worst_corner(spec, "wake", "post.log", "wake_us", max)
    fig, axes = plt.subplots(3, 2, figsize=(9, 8), sharex=True)
    for corner, style in (("tt", TYPICAL), (worst, WORST)):
        wave = read(bench_file(spec, "wake", corner, "wake.txt"))
        t = wave.x
        pd, vout = wave["v(pd)"], wave["v(out)"]
        for column, (t0, _) in enumerate(lone_edges(t, pd, "fall", WINDOW)):
            wake, final = settle_and_final(t, vout, t0)
            inside = (t >= t0 - 50e-9) & (t <= t0 + 800e-9)
            names = ["v(pd)", "v(out)", "v1r", "st", "v(vdd)"]
            tn, (vpd, vo, v1r, st, vdd) = decimate((t[inside] - t0) * 1e9, [wave[n][inside] for n in names])
            top, middle, bottom = axes[:, column]
            top.plot(tn, vpd, color="gray", label=f"PD, {corner}", **style)
            top.plot(tn, vo, color="tab:blue", label=f"OUT, {corner}", **style)
            middle.plot(tn, (vo - final) * 1e3, color="tab:blue", label=f"{corner}: {wake * 1e9:.0f} ns", **style)
            middle.axvline(wake * 1e9, color="tab:red", linewidth=0.8, linestyle=style["linestyle"])
            bottom.plot(tn, v1r, color="tab:purple", label=f"V1R, {corner}", **style)
            bottom.plot(tn, st, color="tab:brown", label=f"ST, {corner}", **style)
            bottom.plot(tn, vdd, color="gray", linewidth=0.6, linestyle=style["linestyle"],
                        label=f"VDD, {corner}")
            top.set_title(f"PD falls at {t0 * 1e6:.1f} us, IN = {final:.2f} V", fontsize=9)
    for column in range(2):
        top, middle, bottom = axes[:, column]
        middle.axhspan(-BAND * 1e3, BAND * 1e3, color="tab:green", alpha=0.15, label="0.9 mV band")
        middle.set_ylim(-5, 5)
        bottom.set_xlabel("time after PD falls (ns)")
        for axis, place in ((top, "center right"), (middle, "upper right"), (bottom, "center right")):
            axis.grid(True, linewidth=0.3)
            axis.set_xlim(-50, 800)
            axis.legend(fontsize=7, loc=place, ncol=2 if axis is bottom else 1)
    axes[0][0].set_ylabel("voltage (V)")
    axes[1][0].set_ylabel("OUT - final value (mV)")
    axes[2][0].set_ylabel("replica and servo (V)")
    title(fig, "Wake-up from power-down, switch open (red: last exit from the band)", worst, "wake-up",
          "wake", commit)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    save(fig, os.path.join(out, "wake.png"))


def cumulative_rms(f, density):
    """The rms noise from the first frequency up to each one, by power-law pieces between the points."""
    power = density ** 2
    ratio = f[1:] / f[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    pieces = np.where(flat, power[:-1] * f[:-1] * np.log(ratio),
                      power[:-1] * f[:-1] / np.where(flat, 1, slope + 1) * (ratio ** (slope + 1) - 1))
    return np.sqrt(np.concatenate(([0.0], np.cumsum(pieces))))


# output noise density at Cs and its integral from 1 kHz
def plot_noise(spec, commit, out):
    worst = worst_corner(spec, "noise", "run.log", "out_noise_uv", max)
    fig, (density_axis, total_axis) = plt.subplots(2, 1, figsize=(7.5, 6.2), sharex=True)
    for corner, style in (("tt", TYPICAL), (worst, WORST)):
        wave = read(bench_file(spec, "noise", corner, "noise.txt"))
        f, density = wave.x, np.abs(wave["onoise_spectrum"])
        [total] = printed(os.path.join(spec, "noise", corner, "run.log"), "out_noise_uv")
        density_axis.loglog(f, density * 1e9, color="tab:blue", label=corner, **style)
        total_axis.semilogx(f, cumulative_rms(f, density) * 1e6, color="tab:blue",
                            label=f"{corner}: {total:.0f} uV rms to 1 GHz", **style)
    total_axis.axhline(300, color="tab:red", linewidth=0.8, label="limit: 300 uV rms")
    total_axis.axhline(45.5, color="gray", linewidth=0.8, linestyle=":", label="kT/C of 2 pF at 27 C: 45.5 uV rms")
    density_axis.set_ylabel("noise density at Cs (nV/sqrt(Hz))")
    total_axis.set_ylabel("rms from 1 kHz (uV)")
    total_axis.set_xlabel("frequency (Hz)")
    total_axis.set_xlim(1e3, 1e9)
    total_axis.set_ylim(0, 320)
    for axis in (density_axis, total_axis):
        axis.grid(True, which="both", linewidth=0.3)
    density_axis.legend(fontsize=8, loc="lower left")
    total_axis.legend(fontsize=8, loc="center left")
    title(fig, "Output noise at Cs (.noise), IN = 1.15 V through 1 kohm, switch closed", worst, "integrated noise",
          "noise", commit)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    save(fig, os.path.join(out, "noise.png"))


PLOTS = ("loop", "step", "psrr", "wake", "noise", "sar_timing")


def timing_panels(top, bottom, tn, pd, pdx, phi, vout, cs):
    """PD at the pin and inside, and the gate's clock above; OUT and Cs below."""
    top.plot(tn, pd, color="gray", label="PD (pin)", **TYPICAL)
    top.plot(tn, pdx, color="tab:red", label="PDX (inside)", **TYPICAL)
    top.plot(tn, phi, color="tab:green", label="gate clock", **TYPICAL)
    bottom.plot(tn, vout, color="tab:blue", label="OUT", **TYPICAL)
    bottom.plot(tn, cs, color="black", label="Cs", **WORST)


def plot_sar_timing(spec, commit, out):
    """The SAR interface at tt: PD raised 10 ns before the gate opens, and the gate closed at PD's fall."""
    skew = read(bench_file(spec, "skew", "tt", "skew_1.3_-10.txt"))
    gate = read(bench_file(spec, "gate", "tt", "gate_1.0_0.txt"))
    fig, axes = plt.subplots(2, 2, figsize=(9, 6.5), sharex="col")

    # left: the gate opens (phi falls) 10 ns after PD's pin rises; PDX follows the pin about 20 ns late
    t = skew.x
    t_open = [time for time, _ in lone_edges(t, skew["v(phi)"], "fall", 100e-9)][0]
    inside = (t >= t_open - 40e-9) & (t <= t_open + 120e-9)
    names = ["v(pd)", "pdx", "v(phi)", "v(out)", "v(cs)"]
    tn, (pd, pdx, phi, vout, cs) = decimate((t[inside] - t_open) * 1e9, [skew[n][inside] for n in names])
    top, bottom = axes[:, 0]
    timing_panels(top, bottom, tn, pd, pdx, phi, vout, cs)
    top.set_title("PD raised 10 ns before the gate opens, IN = 1.3 V", fontsize=9)
    bottom.set_xlabel("time after the gate opens (ns)")

    # right: the gate closes at PD's fall onto Cs holding 1.3 V, IN = 1.0 V
    t = gate.x
    t_fall = [time for time, _ in lone_edges(t, gate["v(pd)"], "fall", 100e-9)][0]
    inside = (t >= t_fall - 50e-9) & (t <= t_fall + 600e-9)
    names = ["v(pd)", "pdx", "v(phi)", "v(out)", "v(cs)", "vz", "v(vdd)"]
    tn, (pd, pdx, phi, vout, cs, vz, vdd) = decimate((t[inside] - t_fall) * 1e9, [gate[n][inside] for n in names])
    top, bottom = axes[:, 1]
    timing_panels(top, bottom, tn, pd, pdx, phi, vout, cs)
    bottom.plot(tn, vz, color="tab:purple", label="VZ", **TYPICAL)
    bottom.plot(tn, vdd, color="gray", linewidth=0.6, label="VDD")
    top.set_title("The gate closes at PD's fall, Cs holding 1.3 V, IN = 1.0 V", fontsize=9)
    bottom.set_xlabel("time after PD falls (ns)")

    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="center right")
    axes[0][0].set_ylabel("voltage (V)")
    axes[1][0].set_ylabel("voltage (V)")
    fig.suptitle(f"The SAR interface at tt\nextracted core, signoff sim skew gate on commit {commit}", fontsize=9)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    save(fig, os.path.join(out, "sar_timing.png"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the run's spec folder, holding BENCH/CORNER/")
    parser.add_argument("--commit", required=True, help="the commit the run was made on, for the titles")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--model-psrr", help="a wrdata file of the model's v(out) and v(vdd), laid over the PSRR")
    parser.add_argument("--model-label", default="model, tt, IN = 1.15 V")
    parser.add_argument("--only", default=",".join(PLOTS), help="plots to draw, with commas between them")
    args = parser.parse_args(argv)
    chosen = args.only.split(",")
    if not set(chosen) <= set(PLOTS):
        parser.error(f"--only takes some of {', '.join(PLOTS)}")
    try:
        if "loop" in chosen:
            plot_loop(args.spec, args.commit, args.out)
        if "step" in chosen:
            plot_step(args.spec, args.commit, args.out)
        if "psrr" in chosen:
            plot_psrr(args.spec, args.commit, args.out, args.model_psrr, args.model_label)
        if "wake" in chosen:
            plot_wake(args.spec, args.commit, args.out)
        if "noise" in chosen:
            plot_noise(args.spec, args.commit, args.out)
        if "sar_timing" in chosen:
            plot_sar_timing(args.spec, args.commit, args.out)
    except MeasError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
