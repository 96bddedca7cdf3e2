"""gopburst detector model: parameters from block runs, and model runs."""

import math
import os
import re
import subprocess

import numpy as np

import gbmeasure
from gbmeasure import MeasureError

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PERIOD = 1.0 / 12e6
FULL_SCALE_VPP = 2.0
CLOAD = 1e-12
PARAM_NAMES = ("gm_a_per_v", "compression_per_v2", "offset_a_a", "offset_b_a", "dead_charge_c",
               "mirror_gain", "pedestal_a", "cint_fixed_f", "cint_bank_f", "ceiling_v",
               "reset_ohm", "leakage_a", "dead_charge_log_c", "dead_peak_a", "close_charge_c",
               "close_charge_c_per_v", "close_charge_c_per_v2", "close_charge_c_per_v3",
               "cint_cross_4_f", "cint_cross_5_f", "cint_cross_6_f", "cint_cross_7_f",
               "peak_gain_ohm", "peak_offset_v", "peak_tau_s")

# counts of the block runs at each corner
RECT_RUNS = 4
CROSS_COUNTS = (4, 5, 6, 7)
CLOSE_RUNS = 8
PEAK_LEVELS = 6
CLOSE_NAMES = ("close_charge_c", "close_charge_c_per_v", "close_charge_c_per_v2", "close_charge_c_per_v3")


# block runs

class Corner:
    """What signoff gives a command bench: its folder, header and cells."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(name)]
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = environ["SIGNOFF_DIR"]
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.name = environ.get("SIGNOFF_CORNER", "?")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: missing")

    def run(self, deck, params=None):
        """Run one deck of benches/model with the corner's header and cells, and
        return what it printed."""
        name = os.path.splitext(os.path.basename(deck))[0]
        with open(os.path.join(ROOT, deck)) as handle:
            lines = handle.read().splitlines()
        body = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        overrides = [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
        for line in lines[1:]:
            match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
            if match and not os.path.isabs(match.group(1)):
                line = f".include {os.path.join(ROOT, match.group(1))}"

            # Put the overrides after the deck's own defaults, since the last .param wins.
            if re.match(r"^\.(control|end)\b", line, re.IGNORECASE):
                body += overrides
                overrides = []
            body.append(line)
        if overrides:
            raise MeasureError(f"{name}: no .control or .end line to put the parameters before")
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(body) + "\n")
        print(f"model: running {name} at {self.name}", flush=True)
        result = subprocess.run(["ngspice", "-b", path], cwd=self.folder, capture_output=True, text=True)
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
        for line in (result.stdout + result.stderr).splitlines():
            if re.search(r"\berror\b", line, re.IGNORECASE) and "simulation interrupted" not in line:
                raise MeasureError(f"{name}: {line.strip()}")
        return result.stdout

    def table(self, name, count):
        table = gbmeasure.read_columns(os.path.join(self.folder, name), 3)
        return gbmeasure.wrdata_pairs(table, count)


def figures(text, names):
    """Pick `name = number` lines out of a run's output; each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)}: not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)}: not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


# parameters

def fit_transconductance(volts, current):
    """Gain and compression of i = g * v * (1 - k * v^2) from a static sweep
    over symmetric inputs; the even part (offset, rest current) drops out."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(volts) != len(current) or len(volts) < 5:
        raise MeasureError("transconductor sweep too short")
    positive = volts > 1e-9
    pairs = []
    for v in volts[positive]:
        mirror = np.where(np.abs(volts + v) < 1e-9)[0]
        if len(mirror) != 1:
            raise MeasureError(f"transconductor sweep has no point at {-v:.3f} V")
        pairs.append((v, (current[volts == v][0] - current[mirror[0]]) / 2))
    if len(pairs) < 3:
        raise MeasureError("transconductor sweep has fewer than 3 symmetric pairs")
    v = np.array([pair[0] for pair in pairs])
    odd = np.array([pair[1] for pair in pairs])
    (linear, cubic), *_ = np.linalg.lstsq(np.column_stack([v, v ** 3]), odd, rcond=None)
    if abs(linear) <= 0:
        raise MeasureError("transconductor has no gain")
    return abs(linear), -cubic / linear


def dead_charge(peak, rectified_avg, period=PERIOD):
    """Charge withheld at each of the two turn-ons a period, from the full-wave
    average against the ideal 2/pi of the peak."""
    if peak <= 0 or rectified_avg <= 0:
        raise MeasureError("rectifier run has no current")
    return (2 / math.pi * peak - rectified_avg) * period / 2


def block_runs(points, values, minimum, fit, runs, repeat, decimals=None):
    """The points and values of several block runs as arrays, refused when they
    are too few, differ in length, are not finite or repeat a point (compared
    at `decimals` places where given)."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.shape != values.shape or len(points) < minimum:
        raise MeasureError(f"{fit} needs at least {minimum} {runs}")
    if not np.all(np.isfinite(points)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{fit}: runs are not finite")
    distinct = points if decimals is None else np.round(points, decimals)
    if len(np.unique(distinct)) != len(points):
        raise MeasureError(f"{fit}: runs repeat {repeat}")
    return points, values


def fit_dead_law(peaks, rectified_avgs, period=PERIOD):
    """Dead charge q = q0 + k * ln(Ipk / Ipk0) from rectifier runs at several peaks,
    where Ipk0 is the largest peak; returns q0, k, Ipk0 and the worst residual."""
    peaks, rectified_avgs = block_runs(peaks, rectified_avgs, 3, "dead-charge law", "rectifier runs", "a peak")
    charges = np.array([dead_charge(peak, average, period) for peak, average in zip(peaks, rectified_avgs)])
    reference = float(peaks.max())
    logs = np.log(peaks / reference)
    (slope, at_reference), *_ = np.linalg.lstsq(np.column_stack([logs, np.ones_like(logs)]), charges, rcond=None)
    residual = float(np.max(np.abs(charges - (at_reference + slope * logs))))
    return float(at_reference), float(slope), reference, residual


def fit_close_charge(levels, steps, capacitance):
    """Charge that the window's close puts on VOUT, as a cubic in VOUT, from the
    steps of VOUT at several levels on a known capacitance; returns the four
    coefficients from the constant up and the worst residual in volts."""
    levels, steps = block_runs(levels, steps, 5, "window-close fit", "levels", "a level", decimals=6)
    if not capacitance > 0:
        raise MeasureError("window-close fit needs a positive capacitance")
    cubic = np.polyfit(levels, steps, 3)
    residual = float(np.max(np.abs(steps - np.polyval(cubic, levels))))
    return [float(c * capacitance) for c in cubic[::-1]], residual


def close_departure(levels, steps):
    """Worst departure of the window-close steps from a straight line through them,
    in volts; a break-before-make close leaves a step that is linear in VOUT."""
    levels, steps = block_runs(levels, steps, 3, "window-close line", "levels", "a level", decimals=6)
    line = np.polyfit(levels, steps, 1)
    return float(np.max(np.abs(steps - np.polyval(line, levels))))


def fit_mirror(current_in, current_out):
    """Gain and pedestal of the mirror: a straight line of output on input."""
    if len(current_in) < 3:
        raise MeasureError("mirror sweep too short")
    gain, pedestal = np.polyfit(np.asarray(current_in, dtype=float), np.asarray(current_out, dtype=float), 1)
    if gain <= 0:
        raise MeasureError("mirror output falls with input")
    return gain, pedestal


def fit_peak(current_in, held, mirror_gain, pedestal):
    """Gain and offset of the peak detector, held = offset + gain * i_out, where
    i_out = pedestal + mirror_gain * current_in is the mirror's output for the
    input currents of the block run; returns the gain in ohm, the offset in volts
    and the worst residual in volts."""
    current_in, held = block_runs(current_in, held, 3, "peak fit", "levels", "an input current")
    if not mirror_gain > 0:
        raise MeasureError("peak fit needs a positive mirror gain")
    current_out = pedestal + mirror_gain * current_in
    gain, offset = np.polyfit(current_out, held, 1)
    if not gain > 0:
        raise MeasureError("held peak falls with the input")
    residual = float(np.max(np.abs(held - (offset + gain * current_out))))
    return float(gain), float(offset), residual


def output_ceiling(volts, current, reference_volts, drop=0.01):
    """Highest output voltage up to which the current stays within `drop` of
    its value at `reference_volts`."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(volts) < 3 or np.any(np.diff(volts) <= 0):
        raise MeasureError("ceiling sweep is not a rising sweep")
    if not volts[0] <= reference_volts <= volts[-1]:
        raise MeasureError("ceiling sweep does not reach its reference voltage")
    reference = np.interp(reference_volts, volts, current)
    if reference <= 0:
        raise MeasureError("no output current at the reference voltage")
    low = np.where((volts > reference_volts) & (current < (1 - drop) * reference))[0]
    if len(low) == 0:
        return float(volts[-1])
    k = low[0]
    level = (1 - drop) * reference
    return float(volts[k - 1] + (volts[k] - volts[k - 1]) * (current[k - 1] - level) / (current[k - 1] - current[k]))


def bank_capacitance(c_all, c_none, banks=8):
    """Fixed capacitance and that of one bank from VOUT with every bank on and off."""
    if not c_all > c_none >= 0:
        raise MeasureError(f"capacitances out of order: {c_all} with every bank, {c_none} with none")
    return c_none, (c_all - c_none) / banks


def cross_capacitance(c_all, c_none, c_on, c_off):
    """Coupling between the bottom plates of selected and deselected banks, from
    one pattern of banks and its complement. The sum of the two does not depend
    on how the units are split between the banks."""
    cross = (c_on + c_off - c_all - c_none) / 2
    if not c_all > c_on > c_none or not c_all > c_off > c_none:
        raise MeasureError(f"capacitances out of order: {c_on} and {c_off} between {c_none} and {c_all}")
    if not -0.01 * c_all < cross < 0.01 * c_all:
        raise MeasureError(f"coupling between banks of {cross} F is not small against {c_all} F")
    return cross


def write_params(path, params, note):
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# gopburst detector model parameters, {note}\n")
        for name in PARAM_NAMES:
            handle.write(f"{name} = {params[name]:.9g}\n")


def block_params(corner):
    """Run the block benches at one corner and derive every model parameter."""
    params = {}

    # transconductor from the pins
    out = corner.run("benches/model/ota_gm.sp")
    small = figures(out, ("gm_12mhz_a", "gm_12mhz_b"))
    volts, (current_a, current_b) = corner.table("ota_dc.txt", 2)
    gain_a, compression_a = fit_transconductance(volts, current_a)
    gain_b, compression_b = fit_transconductance(volts, current_b)
    params["gm_a_per_v"] = (small["gm_12mhz_a"] + small["gm_12mhz_b"]) / 2
    params["compression_per_v2"] = (compression_a + compression_b) / 2
    print(f"model: static gm {gain_a * 1e6:.2f} and {gain_b * 1e6:.2f} uA/V, "
          f"at 12 MHz {small['gm_12mhz_a'] * 1e6:.2f} and {small['gm_12mhz_b'] * 1e6:.2f} uA/V")

    output = figures(out, ("cout_f", "gout_s"))
    cx_ota, gout_ota = output["cout_f"], output["gout_s"]
    if not gout_ota > 0:
        raise MeasureError(f"transconductor output conductance {gout_ota} S is not positive")

    # rectifier pair from an eighth of the full-scale peak to the whole
    peak = params["gm_a_per_v"] * 1.0 * (1 - params["compression_per_v2"])
    out = corner.run("benches/model/rect_dead.sp", {"ipk": peak, "cx_ota": cx_ota, "gout_ota": gout_ota})
    names = [f"{kind}_{k}" for k in range(1, RECT_RUNS + 1) for kind in ("rect_scale", "rectified_avg")]
    found = figures(out, names)
    peaks = [peak * found[f"rect_scale_{k}"] for k in range(1, RECT_RUNS + 1)]
    averages = [found[f"rectified_avg_{k}"] for k in range(1, RECT_RUNS + 1)]
    at_peak, slope, reference, residual = fit_dead_law(peaks, averages)
    # The model has no negative dead charge, so a pair that delivers more than the ideal keeps 0.
    params["dead_charge_c"] = max(at_peak, 0.0)
    params["dead_charge_log_c"] = slope
    params["dead_peak_a"] = reference
    if at_peak < 0:
        print("model: the pair delivers more than the ideal rectifier, dead charge set to 0")
    print(f"model: X carries {cx_ota * 1e15:.1f} fF and {gout_ota * 1e9:.1f} nS of transconductor output")
    for ipk, average in zip(peaks, averages):
        print(f"model: at {ipk * 1e6:.2f} uA peak rectified {average * 1e6:.4f} uA of ideal "
              f"{2 / math.pi * ipk * 1e6:.4f} uA, dead charge {dead_charge(ipk, average) * 1e15:.2f} fC")
    print(f"model: dead charge {at_peak * 1e15:.2f} fC at {reference * 1e6:.2f} uA, "
          f"{slope * 1e15:.3f} fC per natural log, worst residual {residual * 1e15:.3f} fC")

    # residual offset after calibration
    out = corner.run("benches/model/cal_offset.sp")
    params.update(figures(out, ("offset_a_a", "offset_b_a")))

    # mirror, through the steering switch
    corner.run("benches/model/mirror_dc.sp")
    current_in, (current_out,) = corner.table("mirror_gain.txt", 1)
    params["mirror_gain"], params["pedestal_a"] = fit_mirror(current_in, current_out)
    volts, (current_out,) = corner.table("mirror_ceiling.txt", 1)
    params["ceiling_v"] = output_ceiling(volts, current_out, 0.5)

    # integrator
    out = corner.run("benches/model/integrator.sp")
    names = ["c_all_f", "c_none_f"] + [f"c_{side}_f_{count}" for count in CROSS_COUNTS for side in ("on", "off")]
    capacitance = figures(out, names)
    params["cint_fixed_f"], params["cint_bank_f"] = bank_capacitance(capacitance["c_all_f"], capacitance["c_none_f"])
    for count in CROSS_COUNTS:
        params[f"cint_cross_{count}_f"] = cross_capacitance(capacitance["c_all_f"], capacitance["c_none_f"],
                                                            capacitance[f"c_on_f_{count}"], capacitance[f"c_off_f_{count}"])
    print("model: coupling between selected and deselected banks " + ", ".join(
        f"{params[f'cint_cross_{count}_f'] * 1e15:.1f} fF at {count}" for count in CROSS_COUNTS))
    hold_capacitance = params["cint_fixed_f"] + 4 * params["cint_bank_f"] + params["cint_cross_4_f"] + CLOAD

    # mirror's output capacitance, which rides on VOUT through the window
    out = corner.run("benches/model/mirror_cout.sp")
    cd_mirror = figures(out, ("cd_mirror_f",))["cd_mirror_f"]
    if not 0 <= cd_mirror < params["cint_bank_f"]:
        raise MeasureError(f"mirror output capacitance {cd_mirror} F out of range")
    params["cint_fixed_f"] += cd_mirror
    print(f"model: {capacitance['c_none_f'] * 1e15:.1f} fF at VOUT with every bank off, "
          f"{cd_mirror * 1e15:.1f} fF at D from the mirror")
    out = corner.run("benches/model/integrator_dc.sp")
    params.update(figures(out, ("reset_ohm", "leakage_a")))

    # window close through the level shifter, on four banks and the ADC's capacitor
    out = corner.run("benches/model/steer_close.sp")
    names = [f"{kind}_{k}" for k in range(1, CLOSE_RUNS + 1) for kind in ("close_level", "close_step")]
    found = figures(out, names)
    levels = [found[f"close_level_{k}"] for k in range(1, CLOSE_RUNS + 1)]
    steps = [found[f"close_step_{k}"] for k in range(1, CLOSE_RUNS + 1)]
    coefficients, residual = fit_close_charge(levels, steps, hold_capacitance)
    for name, value in zip(CLOSE_NAMES, coefficients):
        params[name] = value
    params["close_departure_v"] = close_departure(levels, steps)
    print("model: VOUT step at the close " + ", ".join(f"{step * 1e3:.3f} mV at {level:.3f} V"
                                                     for level, step in zip(levels, steps))
          + f", worst residual of the cubic {residual * 1e6:.1f} uV"
          + f", of a straight line {params['close_departure_v'] * 1e6:.1f} uV")

    # peak detector through the mirror, bank 0 alone under VOUT
    out = corner.run("benches/model/peak_track.sp")
    names = [f"{kind}_{k}" for k in range(1, PEAK_LEVELS + 1) for kind in ("peak_in", "peak_held")]
    found = figures(out, names + ["peak_tau_s"])
    current_in = [found[f"peak_in_{k}"] for k in range(1, PEAK_LEVELS + 1)]
    held = [found[f"peak_held_{k}"] for k in range(1, PEAK_LEVELS + 1)]
    gain, offset, residual = fit_peak(current_in, held, params["mirror_gain"], params["pedestal_a"])
    if not 0 < found["peak_tau_s"] < PERIOD / 4:
        raise MeasureError(f"peak tracking time constant {found['peak_tau_s']} s is out of range")
    params["peak_gain_ohm"], params["peak_offset_v"], params["peak_tau_s"] = gain, offset, found["peak_tau_s"]
    print("model: held peak " + ", ".join(f"{level:.4f} V at {current * 1e6:.1f} uA" for current, level
                                          in zip(current_in, held))
          + f"; {gain:.1f} ohm, offset {offset * 1e3:.2f} mV, worst residual {residual * 1e3:.2f} mV, "
          f"time constant {found['peak_tau_s'] * 1e12:.1f} ps")
    return params


def corner_params():
    """Derive the parameters at signoff's corner and write them to its folder."""
    corner = Corner()
    params = block_params(corner)
    path = os.path.join(corner.folder, "model_params.txt")
    write_params(path, params, f"block runs at {corner.name}")
    return corner, params, path


# model runs

def run_model(folder, params_path, conversions):
    """Run conversions of (periods, Vpp) or (periods, Vpp, mode) on the model and the
    sequencer in Icarus, mode 0 to integrate and 1 to hold the peak; return the change
    of VOUT of each from the window's opening to VALID."""
    if not conversions:
        raise MeasureError("no conversion to run")
    cases = [conversion_case(conversion) for conversion in conversions]
    listing = os.path.join(folder, "conversions.txt")
    with open(listing, "w") as handle:
        for periods, vpp, mode in cases:
            handle.write(f"{periods} {vpp:.6f} {mode}\n")
    binary = os.path.join(folder, "conversion_tb.vvp")
    sources = [os.path.join(ROOT, path) for path in
               ("rtl/gb_sequencer.sv", "model/gb_detector_model.sv", "tb/gb_conversion_tb.sv")]
    print(f"model: compiling the model and the sequencer", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], check=True, cwd=folder)
    print(f"model: running {len(cases)} conversions", flush=True)
    result = subprocess.run(["vvp", "-n", binary, f"+gb_params={params_path}", f"+conversions={listing}"],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise MeasureError(f"model run failed, see model.log: {(result.stdout + result.stderr).strip()[-300:]}")
    return parse_conversions(result.stdout, cases)


def conversion_case(conversion):
    """One conversion as (periods, Vpp, mode), integrating unless a mode is given."""
    if len(conversion) == 2:
        periods, vpp = conversion
        mode = 0
    elif len(conversion) == 3:
        periods, vpp, mode = conversion
    else:
        raise MeasureError(f"conversion {conversion!r} is not (periods, Vpp) or (periods, Vpp, mode)")
    if mode not in (0, 1):
        raise MeasureError(f"conversion mode {mode!r} is neither 0 (integrate) nor 1 (peak)")
    return int(periods), float(vpp), int(mode)


def parse_conversions(text, conversions):
    cases = [conversion_case(conversion) for conversion in conversions]
    changes = []
    for line in text.splitlines():
        match = re.match(r"^conversion periods = (\d+) vpp = (\S+) mode = (\d+) change = (\S+)$", line.strip())
        if match:
            changes.append((int(match.group(1)), float(match.group(2)), int(match.group(3)), float(match.group(4))))
    if len(changes) != len(cases):
        raise MeasureError(f"model printed {len(changes)} conversions of {len(cases)}")
    for (periods, vpp, mode), (got_periods, got_vpp, got_mode, change) in zip(cases, changes):
        if periods != got_periods or abs(vpp - got_vpp) > 1e-6 or mode != got_mode:
            raise MeasureError(f"model ran {got_periods} periods at {got_vpp} Vpp in mode {got_mode} "
                               f"in place of {periods} at {vpp} in mode {mode}")
        if not math.isfinite(change):
            raise MeasureError("model output is not finite")
    return [change for *_, change in changes]
