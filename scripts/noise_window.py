#!/usr/bin/env python3
"""Output noise of a conversion from the noise bench's operating points."""

import argparse
import os
import sys

import numpy as np

import gbmeasure
from gbmeasure import MeasureError


def conversion_noise(points, spectra, window):
    """Rms charge over the window and the mean output current, for each amplitude.

    points holds rows of amplitude, spectrum index, input and output current;
    spectra maps an index to its (frequency, density) pair. The densities of one
    amplitude's points are averaged as powers, which is exact for white noise
    whose level follows the burst and an estimate for flicker noise.
    """
    result = {}
    for amplitude in sorted({row[0] for row in points}):
        rows = [row for row in points if row[0] == amplitude]
        frequency = None
        power = 0.0
        for row in rows:
            index = int(round(row[1]))
            if index not in spectra:
                raise MeasureError(f"noise: no spectrum for point {index}")
            f, density = spectra[index]
            if frequency is None:
                frequency = f
            elif len(f) != len(frequency) or not np.allclose(f, frequency, rtol=1e-9):
                raise MeasureError(f"noise: point {index} has another frequency grid")
            power = power + np.asarray(density) ** 2
        density = np.sqrt(power / len(rows))
        charge = gbmeasure.window_charge_noise(frequency, density, window)
        current = float(np.mean([row[3] for row in rows]))
        result[amplitude] = (charge, current)
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", help="table of amplitude, index, input and output current")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--frequency", type=float, default=12e6)
    args = parser.parse_args(argv[1:])
    folder = os.environ.get("SIGNOFF_DIR", ".")

    try:
        points = gbmeasure.read_columns(os.path.join(folder, args.points), 2)
        if points.shape[1] != 4:
            raise MeasureError(f"{args.points}: {points.shape[1]} columns, expected 4")
        spectra = {}
        for index in sorted({int(round(value)) for value in points[:, 1]}):
            path = os.path.join(folder, f"noise{index}")
            print(f"# reading {path}")
            frequency, (density,) = gbmeasure.wrdata_pairs(gbmeasure.read_columns(path, 10), 1)
            spectra[index] = (frequency, density)
        window = args.periods / args.frequency
        result = conversion_noise(points, spectra, window)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # Take the full scale as the charge of the largest amplitude, pedestal included
    largest = max(result)
    full_scale = result[largest][1] * window
    if full_scale <= 0:
        print("noise: the largest amplitude gave no output charge", file=sys.stderr)
        return 1
    for amplitude, (charge, current) in sorted(result.items()):
        name = f"{amplitude:g}".replace(".", "p")
        print(f"# {amplitude:g} Vpp: mean output {current * 1e6:.2f} uA, rms charge {charge * 1e15:.2f} fC")
        print(f"noise_rms_pct_{name}vpp = {100 * charge / full_scale:.5f}")
    print(f"# full-scale charge {full_scale * 1e12:.3f} pC over {args.periods} periods")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
