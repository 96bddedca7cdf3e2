#!/usr/bin/env python3
"""Start-up of the bias alone: branch currents within a share, lines within a voltage."""

import os
import sys

import gbmeasure

USAGE = ("usage: bias_settling.py FILE [ENABLE_LEVEL SHARE VOLTS]  (FILE in $SIGNOFF_DIR: wrdata of time, "
         "enable, supply, iref, rsh, rl, ib1..ib11, vb1, vrefx, vlift)")
SHARES = ["supply", "iref", "rsh", "rl"] + ["ib%d" % k for k in range(1, 12)]
LEVELS = ["vb1", "vrefx", "vlift"]


def main(argv):
    if len(argv) not in (2, 5):
        print(USAGE, file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    try:
        level, share, volts = (float(x) for x in argv[2:5]) if len(argv) == 5 else (0.5, 0.02, 0.005)
        print(f"# reading {path}")
        time, vectors = gbmeasure.wrdata_pairs(gbmeasure.read_columns(path, 10), 1 + len(SHARES) + len(LEVELS))
        shares = dict(zip(SHARES, vectors[1:1 + len(SHARES)]))
        levels = dict(zip(LEVELS, vectors[1 + len(SHARES):]))
        startup, last, settled, unsettled = gbmeasure.bias_settling(time, vectors[0], shares, levels, level, share,
                                                                     volts)
    except (gbmeasure.MeasureError, ValueError) as error:
        print(f"bias settling: {error}", file=sys.stderr)
        return 1
    for name in SHARES + LEVELS:
        if name in ("rsh", "rl"):
            final = f"{shares[name][-1]:.4f} V across"
        elif name in LEVELS:
            final = f"{levels[name][-1]:.4f} V"
        else:
            final = f"{shares[name][-1] * 1e6:.3f} uA"
        if name in unsettled:
            print(f"# {name} last {final}, not settled by the last tenth of the record")
        else:
            print(f"# {name} final {final}, settled at {settled[name] * 1e6:.3f} us")
    if unsettled:
        print("# the figure is a lower bound")
    print(f"# last to settle {last}")
    print(f"bias_startup_us = {startup * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
