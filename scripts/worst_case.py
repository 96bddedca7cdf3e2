#!/usr/bin/env python3
"""Worst of a bench run's cases, printed as one figure."""

import os
import sys

import gbmeasure


def main(argv):
    if len(argv) != 4:
        print("usage: worst_case.py FILE FIGURE max|min  (FILE in $SIGNOFF_DIR: one 'label value' row a case)", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    try:
        cases = gbmeasure.read_cases(path)
        label, value = gbmeasure.worst_case(cases, argv[3])
    except gbmeasure.MeasureError as error:
        print(f"worst case: {error}", file=sys.stderr)
        return 1
    for name, case_value in cases.items():
        print(f"# {name}: {case_value:g}")
    print(f"# worst case {label}")
    print(f"{argv[2]} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
