"""gopburst bench measurements."""

import glob
import math
import os

import numpy as np


class MeasureError(Exception):
    pass


# data files

def read_columns(path, min_rows=2):
    """Read a whitespace table of floats written by ngspice's wrdata."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            try:
                values = [float(field) for field in text.split()]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {text[:60]!r}")
            if rows and len(values) != len(rows[0]):
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(rows[0])}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    return np.array(rows)


def wrdata_pairs(table, count):
    """Split wrdata's scale/value column pairs into one scale and `count` vectors."""
    if table.shape[1] == count + 1:
        return table[:, 0], [table[:, k + 1] for k in range(count)]
    if table.shape[1] == 2 * count:
        scale = table[:, 0]
        for k in range(1, count):
            if not np.allclose(table[:, 2 * k], scale, rtol=1e-9, atol=0):
                raise MeasureError("wrdata scale columns disagree")
        return scale, [table[:, 2 * k + 1] for k in range(count)]
    raise MeasureError(f"{table.shape[1]} columns, expected {count + 1} or {2 * count}")


# loop stability

def phase_margin(frequency, loop_real, loop_imag):
    """Phase margin in degrees of a loop gain L = -v(return)/v(injected).

    L must exceed 1 at the lowest frequency with a phase near 0 (negative
    feedback); the margin is 180 degrees plus the unwrapped phase where |L|
    first falls through 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop_real, dtype=float) + 1j * np.asarray(loop_imag, dtype=float)
    if len(frequency) < 10:
        raise MeasureError("fewer than 10 frequency points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not rising")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"loop phase is {phase[0]:.0f} degrees at the lowest frequency: positive feedback or a swapped sign")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below 1")
    k = below[0]

    # interpolate the crossing in log frequency and log magnitude
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    crossing_frequency = 10 ** (x0 + share * (x1 - x0))
    return 180.0 + crossing_phase, crossing_frequency


def worst_phase_margin(paths):
    """Smallest phase margin over loop-gain files; each file is one case."""
    if not paths:
        raise MeasureError("no loop-gain files")
    results = []
    for path in paths:
        frequency, (real, imag) = wrdata_pairs(read_columns(path, 10), 2)
        margin, crossing = phase_margin(frequency, real, imag)
        results.append((margin, crossing, path))
    return min(results), results


# accuracy

def accuracy(amplitudes, outputs):
    """Accuracy in percent of full scale: a line with free intercept is fitted
    to output against amplitude, and the spread of (Vout - Vfit)/Vout,max is
    returned with the linearity of each point."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(amplitudes) != len(outputs):
        raise MeasureError("amplitude and output counts differ")
    if len(amplitudes) < 3:
        raise MeasureError("fewer than 3 amplitudes")
    if len(set(amplitudes.tolist())) != len(amplitudes):
        raise MeasureError("repeated amplitude")
    full_scale = outputs[np.argmax(amplitudes)]
    if full_scale <= 0:
        raise MeasureError("output at the largest amplitude is not positive")
    slope, intercept = np.polyfit(amplitudes, outputs, 1)
    if slope <= 0:
        raise MeasureError("output falls with amplitude")
    linearity = (outputs - (slope * amplitudes + intercept)) / full_scale
    return 100.0 * (linearity.max() - linearity.min()), linearity, slope, intercept


# wake

def settle_time(time, signal, limit):
    """First time after which |signal| stays within limit to the end."""
    outside = np.nonzero(np.abs(signal) > limit)[0]
    if len(outside) == 0:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("signal is still outside the limit at the end of the record")
    # interpolate the final entry into the band
    edge = math.copysign(limit, signal[last])
    t0, t1 = time[last], time[last + 1]
    s0, s1 = signal[last], signal[last + 1]
    return t0 + (edge - s0) / (s1 - s0) * (t1 - t0)


def rise_time(time, signal, level):
    """First upward crossing of level."""
    above = signal >= level
    if above[0]:
        raise MeasureError("signal is already high at the start of the record")
    edges = np.nonzero(above)[0]
    if len(edges) == 0:
        raise MeasureError("signal never rises")
    k = edges[0]
    t0, t1 = time[k - 1], time[k]
    s0, s1 = signal[k - 1], signal[k]
    return t0 + (level - s0) / (s1 - s0) * (t1 - t0)


def wake_time(time, ready, offset_a, offset_b, release, ready_level, offset_limit):
    """Wake time from the power-down release: the later of READY rising and
    both offset currents settling within the limit."""
    time = np.asarray(time, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not rising")
    keep = time >= release
    if keep.sum() < 3:
        raise MeasureError("record ends before the release")
    time = time[keep]
    events = {
        "ready": rise_time(time, np.asarray(ready, dtype=float)[keep], ready_level),
        "offset_a": settle_time(time, np.asarray(offset_a, dtype=float)[keep], offset_limit),
        "offset_b": settle_time(time, np.asarray(offset_b, dtype=float)[keep], offset_limit),
    }
    last = max(events, key=events.get)
    return events[last] - release, last, events


def matching_files(prefix, folder):
    return sorted(glob.glob(os.path.join(folder, prefix + "*.dat")))


# start-up

def startup_time(time, enable, branches, enable_level, tolerance):
    """Time from the enable's rise until every branch stays within tolerance
    (a share) of its final value; returns that time, the slowest branch, and
    each branch's settling time counted from the enable's rise."""
    time = np.asarray(time, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not rising")
    if not branches:
        raise MeasureError("no branches")
    start = rise_time(time, np.asarray(enable, dtype=float), enable_level)
    keep = time >= start
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    settled = {}
    for name, values in branches.items():
        values = np.asarray(values, dtype=float)
        final = values[-1]
        if abs(final) < 1e-12:
            raise MeasureError(f"{name}: final value is zero")
        share = values / final - 1.0
        if np.max(np.abs(share[tail])) > tolerance / 5:
            raise MeasureError(f"{name}: still moving in the last tenth of the record")
        settled[name] = settle_time(time[keep], share[keep], tolerance)
    settled = {name: moment - start for name, moment in settled.items()}
    slowest = max(settled, key=settled.get)
    return settled[slowest], slowest, settled


# worst case

def read_cases(path):
    """Read 'label value' rows; labels must be unique."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    cases = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise MeasureError(f"{path}:{number}: expected a label and a value")
            try:
                value = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {words[1]!r} is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: value is not finite")
            if words[0] in cases:
                raise MeasureError(f"{path}:{number}: {words[0]} repeated")
            cases[words[0]] = value
    if not cases:
        raise MeasureError(f"{path}: no cases")
    return cases


def worst_case(cases, sense):
    """The label and value of the largest (sense 'max'), smallest ('min') or largest-magnitude ('maxabs') case."""
    keys = {"max": cases.get, "min": cases.get, "maxabs": lambda label: abs(cases[label])}
    if sense not in keys:
        raise MeasureError(f"unknown sense {sense!r}")
    pick = min if sense == "min" else max
    label = pick(cases, key=keys[sense])
    return label, cases[label]


# output noise over the integration window

def window_weight(frequency, window):
    """|H(f)|^2 of a plain integration over `window` seconds, H(0) = window."""
    return (window * np.sinc(frequency * window)) ** 2


def difference_weight(frequency, spacing):
    """|1 - exp(-j 2 pi f spacing)|^2, the weight of the difference of two
    samples `spacing` seconds apart."""
    return 4 * np.sin(np.pi * frequency * spacing) ** 2


def window_charge_noise(frequency, density, window, points=40, spacing=None):
    """Rms charge of a current noise integrated over `window` seconds, or with
    `spacing` the rms of the difference of two such windows `spacing` apart.

    density is the one-sided current noise density in A/rtHz on a rising
    frequency grid. It is taken log-log between its points. Up to 300 times
    1/window the weight is integrated on a linear grid of `points` steps a
    lobe of the faster term; above, the lobes are averaged to 1/(2 pi^2 f^2),
    twice that for the difference, so the result holds for any number of lobes
    that the data spans.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError("noise: frequency and density must be two vectors of equal length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("noise: the frequencies must be positive and rising")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise: a density is not positive")
    if window <= 0:
        raise MeasureError("noise: the window must be positive")
    if spacing is not None and not spacing > window:
        raise MeasureError("noise: two conversions must be spaced further apart than their window")

    def psd(f):
        return np.exp(np.interp(np.log(f), np.log(frequency), 2 * np.log(density)))

    def weight(f):
        if spacing is None:
            return window_weight(f, window)
        return window_weight(f, window) * difference_weight(f, spacing)

    low, high = frequency[0], frequency[-1]
    split = min(high, 300 / window)
    step = 1 / (max(window, spacing or 0.0) * points)
    envelope = 1.0 if spacing is None else 2.0

    # Integrate the lobes one by one below the split, the averaged envelope above it
    total = 0.0
    if split > low:
        fine = np.arange(low, split, step)
        fine = np.append(fine, split)
        total += np.trapezoid(psd(fine) * weight(fine), fine)
    if high > split:
        coarse = np.geomspace(split, high, 2000)
        total += np.trapezoid(envelope * psd(coarse) / (2 * np.pi ** 2 * coarse ** 2), coarse)
    return math.sqrt(total)


# closed-loop bandwidth

def bandwidth_3db(frequency, gain_real, gain_imag):
    """Frequency where |H| first falls 3 dB under its value at the lowest
    frequency, and that low-frequency gain; H must start near 0 degrees."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain_real, dtype=float) + 1j * np.asarray(gain_imag, dtype=float)
    if len(frequency) < 10:
        raise MeasureError("fewer than 10 frequency points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and rising")
    magnitude = np.abs(gain)
    if magnitude[0] <= 0:
        raise MeasureError("gain is zero at the lowest frequency")
    if abs(np.degrees(np.angle(gain[0]))) > 45.0:
        raise MeasureError(f"gain phase is {np.degrees(np.angle(gain[0])):.0f} degrees at the lowest frequency: a swapped sign")
    level = magnitude[0] / math.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise MeasureError("gain never falls 3 dB")
    k = below[0]

    # interpolate in log frequency and log magnitude
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = (y0 - math.log10(level)) / (y0 - y1)
    return 10 ** (x0 + share * (x1 - x0)), magnitude[0]


# start-up with absolute bands

def bias_settling(time, enable, shares, levels, enable_level, share_tolerance, level_tolerance):
    """Time from the enable's rise through enable_level of its final value until
    every signal in shares stays within share_tolerance (a share) of its final
    value and every signal in levels within level_tolerance (absolute) of its
    own; returns that time, the last signal to settle, and each settling time
    counted from the enable's rise. Final values are the last samples. A signal
    that leaves its band in the last tenth of the record has not settled, and
    counts as settling at the start of that tenth, a lower bound. One that holds
    its band there but not a fifth of it leaves its final value unsure: it counts
    alike when another signal has not settled, and fails the record otherwise."""
    time = np.asarray(time, dtype=float)
    enable = np.asarray(enable, dtype=float)
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not rising over 10 points or more")
    if not shares and not levels:
        raise MeasureError("no signals")
    if set(shares) & set(levels):
        raise MeasureError("a signal is named twice")
    if share_tolerance <= 0 or level_tolerance <= 0:
        raise MeasureError("tolerances must be positive")
    if enable[-1] <= 0:
        raise MeasureError("enable is not high at the end of the record")
    start = rise_time(time, enable / enable[-1], enable_level)
    keep = time >= start
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    settled, unsettled, unsure = {}, [], []
    for name, values in list(shares.items()) + list(levels.items()):
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise MeasureError(f"{name}: {len(values)} points against {len(time)} times")
        if name in shares:
            final = values[-1]
            if abs(final) < 1e-12:
                raise MeasureError(f"{name}: final value is zero")
            error, band = values / final - 1.0, share_tolerance
        else:
            error, band = values - values[-1], level_tolerance
        drift = np.max(np.abs(error[tail]))
        if drift > band:
            unsettled.append(name)
            settled[name] = time[tail][0] - start
            continue
        if drift > band / 5:
            unsure.append(name)
            settled[name] = time[tail][0] - start
            continue
        settled[name] = settle_time(time[keep], error[keep], band) - start
    if unsure and not unsettled:
        raise MeasureError(f"{unsure[0]}: still moving in the last tenth of the record")
    unsettled += unsure
    last = max(settled, key=settled.get)
    return settled[last], last, settled, unsettled
