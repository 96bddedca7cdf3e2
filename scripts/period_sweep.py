#!/usr/bin/env python3
"""Period sweep: accuracy of the detector model for every period count."""

import os
import sys

import gbmeasure
import gbmodel
from gbmodel import MeasureError

PERIOD_COUNTS = (4, 5, 6, 7, 8)
AMPLITUDES_VPP = tuple(0.125 * k for k in range(2, 17))


def sweep_accuracy(records):
    """Accuracy of each period count from (periods, Vpp, change) records, and the worst."""
    by_count = {}
    for periods, vpp, change in records:
        by_count.setdefault(periods, []).append((vpp, change))
    if not by_count:
        raise MeasureError("no records")
    accuracy = {}
    for periods, points in sorted(by_count.items()):
        amplitudes, changes = zip(*points)
        accuracy[periods] = gbmeasure.accuracy(amplitudes, changes)[0]
    return accuracy, max(accuracy.values())


def main():
    try:
        corner, params, params_path = gbmodel.corner_params()

        conversions = [(periods, vpp) for periods in PERIOD_COUNTS for vpp in AMPLITUDES_VPP]
        changes = gbmodel.run_model(corner.folder, params_path, conversions)
        records = [(periods, vpp, change) for (periods, vpp), change in zip(conversions, changes)]
        accuracy, worst = sweep_accuracy(records)
    except (MeasureError, OSError) as error:
        print(f"period_sweep: {error}", file=sys.stderr)
        return 1

    record = os.path.join(corner.folder, "period_sweep.txt")
    with open(record, "w") as handle:
        handle.write(f"# gopburst period sweep on the detector model, parameters from block runs at {corner.name}\n")
        handle.write("# periods vpp vout_change_v\n")
        for periods, vpp, change in records:
            handle.write(f"{periods} {vpp:.4f} {change:.7f}\n")
    print(f"period_sweep: wrote {len(records)} conversions to {record}")

    for periods, value in accuracy.items():
        print(f"# {periods} periods: accuracy {value:.4f} %, full scale {dict(((p, v), c) for p, v, c in records)[(periods, 2.0)]:.4f} V")
    print(f"worst_accuracy_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
