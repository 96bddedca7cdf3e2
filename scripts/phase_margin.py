#!/usr/bin/env python3
"""Phase margin from loop-gain files of a bench run."""

import os
import sys

import gbmeasure


def main(argv):
    if len(argv) != 2:
        print("usage: phase_margin.py FILE_PREFIX  (reads FILE_PREFIX*.dat in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = gbmeasure.matching_files(argv[1], folder)
    try:
        (margin, crossing, path), results = gbmeasure.worst_phase_margin(paths)
    except gbmeasure.MeasureError as error:
        print(f"phase margin: {error}", file=sys.stderr)
        return 1
    for case_margin, case_crossing, case_path in results:
        print(f"# {os.path.basename(case_path)}: {case_margin:.1f} deg at {case_crossing / 1e6:.2f} MHz")
    print(f"phase_margin_deg = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
