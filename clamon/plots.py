"""Datasheet plots from bench run folders"""
import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

PHASES = 32

# Rows fine_step_low and fine_step_high
STEP_LIMITS = (0.8, 1.2)


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plots: no file {path}")
    with open(path) as handle:
        names = handle.readline().strip().split(",")
    values = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if values.shape[1] != len(names):
        raise SystemExit(f"plots: garbled table {path}")
    return names, values


def tuning(path, output, title):
    names, values = read_csv(path)
    controls = [float(name.split("_")[2].rstrip("V")) for name in names[1:]]
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for row in values:
        axes.plot(controls, row[1:] / 1e9, color=plt.cm.viridis(row[0] / 15), linewidth=1)
    axes.axhspan(2.5, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def response(path, output, title):
    _, values = read_csv(path)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    axes.plot(values[:, 0], values[:, 1] * 1e12, "o-", markersize=3, linewidth=1, label="ngspice")
    axes.plot(values[:, 0], values[:, 2] * 1e12, "--", linewidth=1, label="sampled model")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def phase_noise(path, output, title):
    names, values = read_csv(path)
    if names[0] != "frequency_hz" or names[-1] != "total_dbc_hz":
        raise SystemExit(f"plots: {path} is not a phase-noise table")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for index, name in enumerate(names[1:-1], start=1):
        axes.semilogx(values[:, 0], values[:, index], linewidth=1, label=name.removesuffix("_dbc_hz"))
    axes.semilogx(values[:, 0], values[:, -1], color="k", linewidth=1.8, label="total")
    axes.axvspan(1e6, 100e6, color="0.92", zorder=0)
    axes.set_ylim(max(values[:, -1].min() - 60, -200), values[:, -1].max() + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("\n".join(textwrap.wrap(title, 60)), fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def fine_steps(paths, labels, output, title):
    if len(paths) != len(labels):
        raise SystemExit(f"plots: {len(paths)} step tables but {len(labels)} labels")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    for path, label in zip(paths, labels):
        names, values = read_csv(path)
        if names != ["code", "instant_ps", "step_ratio"] or values.shape[0] != PHASES:
            raise SystemExit(f"plots: {path} is not a table of {PHASES} fine steps")
        if not np.all(np.isfinite(values)) or not np.array_equal(values[:, 0], np.arange(PHASES)):
            raise SystemExit(f"plots: garbled fine steps in {path}")
        axes.plot(values[:, 0], values[:, 2], "o-", markersize=3, linewidth=1, label=label)

    # Shade the limits of the fine-step rows
    low, high = STEP_LIMITS
    axes.axhspan(low, high, color="0.92", zorder=0)
    axes.set_ylim(min(low - 0.05, axes.get_ylim()[0]), max(high + 0.05, axes.get_ylim()[1]))
    axes.set_xticks(range(0, PHASES + 1, 4))
    axes.set_xlabel("code")
    axes.set_ylabel("step over 1/(32 f_out)")
    axes.set_title("\n".join(textwrap.wrap(title, 60)), fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main(argv):
    parser = argparse.ArgumentParser(description="Draw a datasheet plot from a bench table")
    parser.add_argument("kind", choices=("tuning", "response", "phase_noise", "fine_steps"))
    parser.add_argument("files", nargs="+", metavar="file", help="the bench table (several for fine_steps), then the PNG")
    parser.add_argument("--title", default="")
    parser.add_argument("--label", action="append", default=[], help="name of each fine-step table, in order")
    arguments = parser.parse_args(argv)
    if len(arguments.files) < 2:
        parser.error("give a table and the output PNG")
    tables, output = arguments.files[:-1], arguments.files[-1]
    if arguments.kind == "fine_steps":
        fine_steps(tables, arguments.label, output, arguments.title)
        return
    if len(tables) != 1:
        parser.error(f"{arguments.kind} takes one table")
    {"tuning": tuning, "response": response, "phase_noise": phase_noise}[arguments.kind](tables[0], output, arguments.title)


if __name__ == "__main__":
    main(sys.argv[1:])
