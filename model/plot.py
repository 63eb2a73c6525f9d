"""doc/model_step.png and doc/model_wake.png: the model against the extracted core at one corner, from the
files of a model bench run (its own step decks, and its wake deck on the model) and of a wake bench run."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas.wave import MeasError, lone_edges, mean, read  # noqa: E402


def error_after_edges(path, trigger, signal, kind, window=1.4e-6, span=100e-9, shown=200e-9):
    wave = read(path)
    t = wave.x
    for t0, edge in lone_edges(t, wave[trigger], kind, window):
        final = mean(t, wave[signal], t0 + window - span, t0 + window)
        keep = (t >= t0) & (t <= t0 + shown)
        yield edge, (t[keep] - t0) * 1e9, (wave[signal][keep] - final) * 1e3


def after_edges(path, trigger, signal, kind, window=1.4e-6, shown=400e-9):
    wave = read(path)
    t = wave.x
    for t0, _ in lone_edges(t, wave[trigger], kind, window):
        keep = (t >= t0) & (t <= t0 + shown)
        yield (t[keep] - t0) * 1e9, wave[signal][keep]


def panel(ax, curves, title):
    for label, style, (x, y) in curves:
        ax.plot(x, y, style, label=label, lw=1)
    ax.axhspan(-0.9, 0.9, color="0.9")
    ax.set_ylim(-5, 5)
    ax.set_xlabel("ns after the edge")
    ax.set_ylabel("error (mV)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.plot", description=__doc__)
    parser.add_argument("model_run", help="a model bench run folder (spec/model/CORNER)")
    parser.add_argument("wake_run", help="a wake bench run folder on the transistors (spec/wake/CORNER)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        core = list(error_after_edges(f"{args.model_run}/t_step.txt", "v(insrc)", "v(cs)", "both"))
        model = list(error_after_edges(f"{args.model_run}/m_step.txt", "v(insrc)", "v(cs)", "both"))
        fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
        for ax, (edge, x, y), (_, xm, ym) in zip(axes, core, model):
            panel(ax, [("extracted core", "k-", (x, y)), ("model", "r--", (xm, ym))],
                  f"step bench, {edge} edge, {args.corner}: Cs less its final value")
        fig.tight_layout()
        fig.savefig(f"{args.out}/model_step.png", dpi=90)
        # the wake: OUT slews up from VSS (top), then its error against the final value (bottom)
        core = list(after_edges(f"{args.wake_run}/wake.txt", "v(pd)", "v(out)", "fall"))
        model = list(after_edges(f"{args.model_run}/m_wake.txt", "v(pd)", "v(out)", "fall"))
        core_e = list(error_after_edges(f"{args.wake_run}/wake.txt", "v(pd)", "v(out)", "fall", shown=400e-9))
        model_e = list(error_after_edges(f"{args.model_run}/m_wake.txt", "v(pd)", "v(out)", "fall", shown=400e-9))
        fig, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex=True)
        for k, level in enumerate(("1.0", "1.3")):
            ax = axes[0][k]
            ax.plot(*core[k], "k-", label="extracted core", lw=1)
            ax.plot(*model[k], "r--", label="model", lw=1)
            ax.set_ylabel("OUT (V)")
            ax.set_title(f"wake bench, IN = {level} V, {args.corner}: OUT after PD falls", fontsize=9)
            ax.legend(fontsize=8)
            panel(axes[1][k], [("extracted core", "k-", core_e[k][1:]), ("model", "r--", model_e[k][1:])],
                  "OUT less its final value")
            axes[1][k].set_xlabel("ns after PD's fall")
        fig.tight_layout()
        fig.savefig(f"{args.out}/model_wake.png", dpi=90)
    except (MeasError, OSError) as error:
        print(f"model.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
