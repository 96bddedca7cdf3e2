#!/usr/bin/env python3
"""Datasheet plots from signoff run folders."""

import argparse
import os
import sys

import gbmeasure


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot: wrote {out}")


def finish_panels(axes, title, legend_title):
    """Label a row of linearity panels, one a corner, and title the figure."""
    for axis in axes[0]:
        axis.set_xlabel("Vpp")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, title=legend_title, title_fontsize=6)
    axes[0][0].set_ylabel("linearity (% of full scale)")
    axes[0][0].figure.suptitle(title, fontsize=10)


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
    figure.suptitle("Whole macro, 2 Vpp at 12 MHz, four periods (drawn cells extracted, tt)", fontsize=10)
    save(figure, out)


def plot_linearity(plt, folders, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for folder in folders:
        table = gbmeasure.read_columns(os.path.join(folder, "accuracy.txt"), 3)
        spread, linearity, slope, intercept = gbmeasure.accuracy(table[:, 0], table[:, 1])
        corner = os.path.basename(os.path.normpath(folder))
        axis.plot(table[:, 0], 100 * linearity, "o-", label=f"{corner}: {spread:.3f} %")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("input amplitude (Vpp differential)")
    axis.set_ylabel("(Vout - Vfit)/Vout,max (%)")
    axis.set_title("Linearity of the whole analog path (drawn cells extracted)", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out)


# the peak_accuracy bench: first window 19 periods in, one conversion every 9 periods
PEAK_FIRST_PERIODS = 19
PEAK_CYCLE_PERIODS = 9
PERIOD = 1 / 12e6


def plot_peak_conversions(plt, folder, out):
    """One peak conversion at 0.25 Vpp and one at 2 Vpp, PERIODS 1, from the
    peak_accuracy bench's record."""
    time, (vout, pr, track) = gbmeasure.wrdata_pairs(
        gbmeasure.read_columns(os.path.join(folder, "peak_accuracy_wave.dat"), 10), 3)
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(7.2, 3.2))
    for axis, (index, name) in zip(axes, ((0, "0.25 Vpp"), (7, "2 Vpp"))):
        opening = (PEAK_FIRST_PERIODS + index * PEAK_CYCLE_PERIODS) * PERIOD
        keep = (time > opening - 1.5 * PERIOD) & (time < opening + 3 * PERIOD)
        if keep.sum() < 10:
            raise gbmeasure.MeasureError(f"{folder}: the record does not reach the conversion at {name}")
        shown = (time[keep] - opening) * 1e9
        axis.plot(shown, pr[keep], color="tab:orange", linewidth=0.8, label="PR")
        axis.plot(shown, vout[keep], color="tab:blue", label="VOUT")
        axis.fill_between(shown, 0, 1.2, where=track[keep] > 0.5 * track.max(), color="grey", alpha=0.15,
                          label="TRACK")
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("time from the window's opening (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    corner = os.path.basename(os.path.normpath(folder))
    figure.suptitle(f"Peak mode, one period, analog path (drawn cells extracted, {corner})", fontsize=10)
    save(figure, out)


def plot_both_modes(plt, integrate_folders, peak_folders, out):
    """Linearity of integrate mode (four periods) and of peak mode (one and two
    periods) at each corner, each folder named by its corner."""
    if len(integrate_folders) != len(peak_folders):
        raise gbmeasure.MeasureError("give one accuracy and one peak_accuracy folder a corner")
    figure, axes = plt.subplots(1, len(peak_folders), sharey=True, figsize=(7.2, 3.2), squeeze=False)
    for axis, integrate, peak in zip(axes[0], integrate_folders, peak_folders):
        corner = os.path.basename(os.path.normpath(peak))
        if os.path.basename(os.path.normpath(integrate)) != corner:
            raise gbmeasure.MeasureError(f"{integrate} and {peak} are not of one corner")
        cases = ((os.path.join(integrate, "accuracy.txt"), "integrate, 4"),
                 (os.path.join(peak, "peak_accuracy_1.txt"), "peak, 1"),
                 (os.path.join(peak, "peak_accuracy_2.txt"), "peak, 2"))
        for path, name in cases:
            table = gbmeasure.read_columns(path, 3)
            spread, linearity, *_ = gbmeasure.accuracy(table[:, 0], table[:, 1])
            axis.plot(table[:, 0], 100 * linearity, "o-", markersize=3, label=f"{name}: {spread:.3f} %")
        axis.axhline(0, color="grey", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
    finish_panels(axes, "Linearity in both modes, analog path (drawn cells extracted)", "mode, periods")
    save(figure, out)


# cases of the mirror_loop bench
CASES = {"loopgain_1": "cusp, every bank", "loopgain_2": "mid-scale, every bank", "loopgain_3": "top, every bank",
         "loopgain_8": "cusp, bank 0", "loopgain_9": "mid-scale, bank 0", "loopgain_10": "top, bank 0",
         "loopgain_4": "peak mode, 23 uA", "loopgain_5": "peak mode, 115 uA"}


def plot_bode(plt, folder, out):
    import numpy as np
    paths = gbmeasure.matching_files("loopgain_", folder)
    if not paths:
        raise gbmeasure.MeasureError(f"{folder}: no loop-gain files")
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    for path in paths:
        frequency, (real, imag) = gbmeasure.wrdata_pairs(gbmeasure.read_columns(path, 10), 2)
        margin, crossing = gbmeasure.phase_margin(frequency, real, imag)
        loop = real + 1j * imag
        name = CASES.get(os.path.splitext(os.path.basename(path))[0], os.path.basename(path))
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(loop)), label=f"{name}: {margin:.1f} deg at {crossing / 1e6:.1f} MHz")
        axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))))
    axes[0].axhline(0, color="grey", linewidth=0.8)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].legend(fontsize=7)
    axes[1].axhline(-180, color="grey", linewidth=0.8)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(alpha=0.3)
    corner = os.path.basename(os.path.normpath(folder))
    figure.suptitle(f"Mirror opamp loop, six integrate-mode and two peak-mode cases (extracted cells, {corner})", fontsize=10)
    save(figure, out)


def plot_sweep(plt, path, out):
    import numpy as np
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            try:
                rows.append((fields[0], int(fields[1]), float(fields[2]), float(fields[3])))
            except (IndexError, ValueError):
                raise gbmeasure.MeasureError(f"{path}:{number}: not a sweep record: {line.strip()!r}")
    if not rows:
        raise gbmeasure.MeasureError(f"{path}: no records")
    corners = sorted({row[0] for row in rows}, key=["tt", "ss", "ff"].index)
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(7.2, 3.2), squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for periods in sorted({row[1] for row in rows if row[0] == corner}):
            points = [(vpp, change) for name, count, vpp, change in rows if name == corner and count == periods]
            amplitudes, changes = (np.array(column) for column in zip(*points))
            spread, linearity, *_ = gbmeasure.accuracy(amplitudes, changes)
            axis.plot(amplitudes, 100 * linearity, ".-", label=f"{periods}: {spread:.3f} %")
        axis.set_title(corner, fontsize=9)
    finish_panels(axes, "Period sweep on the detector model, parameters from block runs", "periods")
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sim", help="run folder of the sim bench")
    parser.add_argument("--accuracy", nargs="+", help="run folders of the accuracy bench, one a corner")
    parser.add_argument("--mirror-loop", help="run folder of the mirror_loop bench")
    parser.add_argument("--sweep", help="record of make sweep-periods")
    parser.add_argument("--peak", nargs="+", help="run folders of the peak_accuracy bench, one a corner; "
                        "the first gives the conversion plot, and with --accuracy all give the plot of both modes")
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
        if args.mirror_loop:
            plot_bode(plt, args.mirror_loop, os.path.join(args.out, "mirror_loop_bode.png"))
        if args.peak:
            plot_peak_conversions(plt, args.peak[0], os.path.join(args.out, "peak_conversion.png"))
            if args.accuracy:
                plot_both_modes(plt, args.accuracy, args.peak, os.path.join(args.out, "linearity_both_modes.png"))
        if args.sweep:
            plot_sweep(plt, args.sweep, os.path.join(args.out, "period_sweep.png"))
    except gbmeasure.MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
