#!/usr/bin/env python3
"""Collect the period-sweep records of every corner into one file."""

import glob
import os
import sys


def main(argv):
    if len(argv) != 3:
        print("usage: collect_sweep.py FOLDER OUTPUT", file=sys.stderr)
        return 2
    folder, output = argv[1], argv[2]
    records = sorted(glob.glob(os.path.join(folder, "*", "spec", "period_sweep", "*", "period_sweep.txt")))
    if not records:
        print(f"collect_sweep: no period_sweep.txt under {folder}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write("# gopburst period sweep on the detector model, written by make sweep-periods\n")
        handle.write("# corner periods vpp vout_change_v\n")
        for path in records:
            corner = os.path.basename(os.path.dirname(path))
            print(f"collect_sweep: {corner} from {path}")
            with open(path) as record:
                for line in record:
                    if line.strip() and not line.startswith("#"):
                        handle.write(f"{corner} {line}")
    print(f"collect_sweep: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
