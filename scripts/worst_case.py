#!/usr/bin/env python3
"""Worst of a bench run's cases, printed as one figure a file."""

import os
import sys

import gbmeasure


def main(argv):
    triples = argv[1:]
    if not triples or len(triples) % 3:
        print("usage: worst_case.py FILE FIGURE max|min|maxabs [FILE FIGURE SENSE ...]  (FILE in $SIGNOFF_DIR: one 'label value' row a case)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results = []
    for start in range(0, len(triples), 3):
        name, figure, sense = triples[start:start + 3]
        path = os.path.join(folder, name)
        try:
            cases = gbmeasure.read_cases(path)
            label, value = gbmeasure.worst_case(cases, sense)
        except gbmeasure.MeasureError as error:
            print(f"worst case: {error}", file=sys.stderr)
            return 1
        for case, case_value in cases.items():
            print(f"# {figure} {case}: {case_value:g}")
        print(f"# {figure} worst case {label}")
        results.append((figure, value))

    # print figures only once every file has been read
    for figure, value in results:
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
