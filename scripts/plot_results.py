#!/usr/bin/env python3
"""Datasheet plots from signoff run folders."""

import argparse
import os
import sys

import gbmeasure


def plot_waveform(plt, folder, out):
    time, (vout, integ, ready, valid) = gbmeasure.wrdata_pairs(
        gbmeasure.read_columns(os.path.join(folder, "waveform.dat"), 10), 4)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), height_ratios=[2, 1])
    axes[0].plot(time * 1e6, vout, color="tab:blue")
    axes[0].set_ylabel("VOUT (V)")
    axes[0].grid(alpha=0.3)
    for offset, (name, trace) in enumerate((("READY", ready), ("INTEG", integ), ("VALID", valid))):
        axes[1].plot(time * 1e6, trace / max(trace.max(), 1e-3) + 1.2 * offset, label=name)
        axes[1].text(time[0] * 1e6, 1.2 * offset + 0.3, name, fontsize=8)
    axes[1].set_yticks([])
    axes[1].set_xlabel("time (us)")
    figure.suptitle("Whole macro, 2 Vpp at 12 MHz, four periods (extracted core, tt)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot: wrote {out}")


def plot_linearity(plt, folder, out):
    table = gbmeasure.read_columns(os.path.join(folder, "accuracy.txt"), 3)
    spread, linearity, slope, intercept = gbmeasure.accuracy(table[:, 0], table[:, 1])
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(table[:, 0], 100 * linearity, "o-")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("input amplitude (Vpp differential)")
    axis.set_ylabel("(Vout - Vfit)/Vout,max (%)")
    axis.set_title(f"Linearity, accuracy {spread:.3f} % (extracted core, {os.path.basename(folder)})", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sim", help="run folder of the sim bench")
    parser.add_argument("--accuracy", help="run folder of the accuracy bench")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        if args.sim:
            plot_waveform(plt, args.sim, os.path.join(args.out, "sim_waveform.png"))
        if args.accuracy:
            plot_linearity(plt, args.accuracy, os.path.join(args.out, "accuracy_linearity.png"))
    except gbmeasure.MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
