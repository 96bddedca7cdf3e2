#!/usr/bin/env python3
"""Output noise of a conversion from the noise bench's operating points."""

import argparse
import math
import os
import sys

import numpy as np

import gbmeasure
from gbmeasure import MeasureError


def conversion_noise(points, spectra, window, spacing=None):
    """Rms charge over the window and the mean output current, for each amplitude,
    or with spacing the rms of the difference of two conversions that far apart.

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
        charge = gbmeasure.window_charge_noise(frequency, density, window, spacing=spacing)
        current = float(np.mean([row[3] for row in rows]))
        result[amplitude] = (charge, current)
    return result


def held_charge(table, window):
    """Rms charge that the trim currents held through a conversion add to it.

    table holds one row a loop (loop number, rms current sampled onto its hold
    capacitor). An offset current at one rectifier input passes for half of each
    period, so the two loops add (ia + ib) / 2 to the mirror's input.
    """
    if table.ndim != 2 or table.shape[1] != 2:
        raise MeasureError("held noise: expected two columns, loop and rms current")
    loops = sorted(int(round(value)) for value in table[:, 0])
    if loops != [1, 2]:
        raise MeasureError(f"held noise: expected loops 1 and 2, found {loops}")
    currents = table[:, 1]
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("held noise: an rms current is not positive")
    return window * float(np.sqrt(np.sum(currents ** 2) / 4))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", help="table of amplitude, index, input and output current")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--frequency", type=float, default=12e6)
    parser.add_argument("--spacing", type=float, help="periods between two conversions, default PERIODS + 4")
    parser.add_argument("--held", help="table of the rms currents that the loops sample in IDLE")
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
        spacing = (args.spacing if args.spacing is not None else args.periods + 4) / args.frequency
        result = conversion_noise(points, spectra, window)
        difference = conversion_noise(points, spectra, window, spacing)
        held = 0.0
        if args.held is not None:
            path = os.path.join(folder, args.held)
            print(f"# reading {path}")
            held = held_charge(gbmeasure.read_columns(path, 2), window)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # Take the full scale as the charge of the largest amplitude, pedestal included
    largest = max(result)
    full_scale = result[largest][1] * window
    if full_scale <= 0:
        print("noise: the largest amplitude gave no output charge", file=sys.stderr)
        return 1
    # Add the held trim noise, which is new in every conversion and so doubles in the difference
    if args.held is not None:
        print(f"# held trim noise {held * 1e15:.3f} fC rms a conversion")
    for amplitude, (charge, current) in sorted(result.items()):
        name = f"{amplitude:g}".replace(".", "p")
        apart = difference[amplitude][0]
        single = math.sqrt(charge ** 2 + held ** 2)
        both = math.sqrt(apart ** 2 + 2 * held ** 2)
        print(f"# {amplitude:g} Vpp: mean output {current * 1e6:.2f} uA, rms charge {charge * 1e15:.2f} fC, "
              f"of the difference {apart * 1e15:.2f} fC, before the held noise")
        print(f"noise_rms_pct_{name}vpp = {100 * single / full_scale:.5f}")
        print(f"noise_diff_rms_pct_{name}vpp = {100 * both / full_scale:.5f}")
    print(f"# full-scale charge {full_scale * 1e12:.3f} pC over {args.periods} periods, "
          f"conversions {spacing * 1e9:.1f} ns apart")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
