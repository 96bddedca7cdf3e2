#!/usr/bin/env python3
"""Worst accuracy over several tables of amplitude and output change."""

import os
import sys

import numpy as np

import gbmeasure


def table_accuracy(path):
    table = gbmeasure.read_columns(path, 3)
    if table.shape[1] != 2:
        raise gbmeasure.MeasureError(f"{path}: {table.shape[1]} columns, expected 2")
    spread, linearity, slope, intercept = gbmeasure.accuracy(table[:, 0], table[:, 1])
    return table, spread, linearity, slope, intercept


def worst_accuracy(paths):
    """Largest accuracy figure over the tables, with every table's figure.

    Every table must cover the same amplitudes, so that a run cut short
    cannot pass on its first few rows."""
    if not paths:
        raise gbmeasure.MeasureError("no tables")
    results = []
    amplitudes = None
    for path in paths:
        table, spread, linearity, slope, intercept = table_accuracy(path)
        if amplitudes is None:
            amplitudes = table[:, 0]
        elif len(table) != len(amplitudes) or not np.allclose(table[:, 0], amplitudes):
            raise gbmeasure.MeasureError(f"{path}: amplitudes differ from {paths[0]}")
        results.append({"path": path, "accuracy": spread, "table": table, "linearity": linearity,
                        "slope": slope, "intercept": intercept})
    worst = max(results, key=lambda result: result["accuracy"])
    return worst, results


def main(argv):
    if len(argv) < 2:
        print("usage: worst_accuracy.py FILE [FILE ...]  (amplitude in Vpp and Vout change in V, one pair a row, in $SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = [os.path.join(folder, name) for name in argv[1:]]
    try:
        worst, results = worst_accuracy(paths)
    except gbmeasure.MeasureError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1

    # report each table, then the worst as the figure
    for result in results:
        name = os.path.basename(result["path"])
        for (amplitude, output), point in zip(result["table"], result["linearity"]):
            print(f"# {name} {amplitude:.3f} Vpp: {output:.5f} V, linearity {100 * point:+.4f} %")
        print(f"# {name} fit: {result['slope']:.5f} V/Vpp, intercept {result['intercept'] * 1e3:.2f} mV, "
              f"accuracy {result['accuracy']:.4f} %")
    print(f"# worst: {os.path.basename(worst['path'])}")
    print(f"accuracy_pct = {worst['accuracy']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
