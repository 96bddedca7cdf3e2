#!/usr/bin/env python3
"""Bias start-up time of a bench run from its record of branch currents."""

import os
import sys

import gbmeasure


def main(argv):
    if len(argv) < 4:
        print("usage: startup_time.py FILE ENABLE_LEVEL TOLERANCE NAME...  (FILE in $SIGNOFF_DIR: time, enable, one column pair a named branch)", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    names = argv[4:]
    try:
        level, tolerance = float(argv[2]), float(argv[3])
        time, vectors = gbmeasure.wrdata_pairs(gbmeasure.read_columns(path, 10), len(names) + 1)
        branches = dict(zip(names, vectors[1:]))
        startup, slowest, settled = gbmeasure.startup_time(time, vectors[0], branches, level, tolerance)
    except (gbmeasure.MeasureError, ValueError) as error:
        print(f"start-up: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"# {name} settled at {settled[name] * 1e6:.3f} us")
    print(f"# slowest branch {slowest}")
    print(f"bias_startup_us = {startup * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
