#!/usr/bin/env python3
"""Closed-loop -3 dB bandwidth from gain files of a bench run."""

import os
import sys

import gbmeasure


def main(argv):
    if len(argv) != 3:
        print("usage: closed_loop_bandwidth.py FILE_PREFIX FIGURE  (reads FILE_PREFIX*.dat in $SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    prefix, figure = argv[1], argv[2]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = gbmeasure.matching_files(prefix, folder)
    if not paths:
        print(f"closed-loop bandwidth: no {prefix}*.dat in {folder}", file=sys.stderr)
        return 1

    # measure each case, then keep the lowest
    results = []
    for path in paths:
        try:
            frequency, (real, imag) = gbmeasure.wrdata_pairs(gbmeasure.read_columns(path, 10), 2)
            bandwidth, gain = gbmeasure.bandwidth_3db(frequency, real, imag)
        except gbmeasure.MeasureError as error:
            print(f"closed-loop bandwidth: {os.path.basename(path)}: {error}", file=sys.stderr)
            return 1
        print(f"# {os.path.basename(path)}: gain {gain:.4f}, -3 dB at {bandwidth / 1e6:.2f} MHz")
        results.append(bandwidth)
    print(f"{figure} = {min(results) / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
