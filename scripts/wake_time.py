#!/usr/bin/env python3
"""Wake time of a bench run from its record of READY and the offset currents."""

import os
import sys

import gbmeasure


def main(argv):
    if len(argv) != 5:
        print("usage: wake_time.py FILE RELEASE_S READY_LEVEL_V OFFSET_LIMIT_A  (FILE in $SIGNOFF_DIR: time, ready, offset a, offset b)", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    try:
        release, ready_level, limit = (float(value) for value in argv[2:5])
        time, (ready, offset_a, offset_b) = gbmeasure.wrdata_pairs(gbmeasure.read_columns(path, 3), 3)
        wake, last, events = gbmeasure.wake_time(time, ready, offset_a, offset_b, release, ready_level, limit)
    except (gbmeasure.MeasureError, ValueError) as error:
        print(f"wake time: {error}", file=sys.stderr)
        return 1
    for name, moment in sorted(events.items(), key=lambda item: item[1]):
        print(f"# {name} at {(moment - release) * 1e6:.3f} us after release")
    print(f"# set by {last}")
    print(f"wake_us = {wake * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
