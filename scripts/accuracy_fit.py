#!/usr/bin/env python3
"""Accuracy of a bench run from its table of amplitude and output change."""

import os
import sys

import gbmeasure


def main(argv):
    if len(argv) != 2:
        print("usage: accuracy_fit.py FILE  (amplitude in Vpp and Vout change in V, one pair a row, in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    try:
        table = gbmeasure.read_columns(path, 3)
        if table.shape[1] != 2:
            raise gbmeasure.MeasureError(f"{path}: {table.shape[1]} columns, expected 2")
        spread, linearity, slope, intercept = gbmeasure.accuracy(table[:, 0], table[:, 1])
    except gbmeasure.MeasureError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    for (amplitude, output), point in zip(table, linearity):
        print(f"# {amplitude:.3f} Vpp: {output:.5f} V, linearity {100 * point:+.4f} %")
    print(f"# fit: {slope:.5f} V/Vpp, intercept {intercept * 1e3:.2f} mV")
    print(f"accuracy_pct = {spread:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
