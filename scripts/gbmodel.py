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
PARAM_NAMES = ("gm_a_per_v", "compression_per_v2", "offset_a_a", "offset_b_a", "dead_charge_c",
               "mirror_gain", "pedestal_a", "cint_fixed_f", "cint_bank_f", "ceiling_v",
               "reset_ohm", "leakage_a")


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


def fit_mirror(current_in, current_out):
    """Gain and pedestal of the mirror: a straight line of output on input."""
    if len(current_in) < 3:
        raise MeasureError("mirror sweep too short")
    gain, pedestal = np.polyfit(np.asarray(current_in, dtype=float), np.asarray(current_out, dtype=float), 1)
    if gain <= 0:
        raise MeasureError("mirror output falls with input")
    return gain, pedestal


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

    cx_ota = figures(out, ("cout_f",))["cout_f"]

    # rectifier pair at the full-scale peak
    peak = params["gm_a_per_v"] * 1.0 * (1 - params["compression_per_v2"])
    out = corner.run("benches/model/rect_dead.sp", {"ipk": peak, "cx_ota": cx_ota})
    rectified = figures(out, ("rectified_avg_a",))["rectified_avg_a"]
    # The model has no negative dead charge, so a pair that delivers more than the ideal keeps 0.
    params["dead_charge_c"] = max(dead_charge(peak, rectified), 0.0)
    if dead_charge(peak, rectified) < 0:
        print("model: the pair delivers more than the ideal rectifier, dead charge set to 0")
    print(f"model: X carries {cx_ota * 1e15:.1f} fF of transconductor output, "
          f"rectified {rectified * 1e6:.3f} uA of ideal {2 / math.pi * peak * 1e6:.3f} uA")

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
    capacitance = figures(out, ("c_all_f", "c_none_f"))
    params["cint_fixed_f"], params["cint_bank_f"] = bank_capacitance(capacitance["c_all_f"], capacitance["c_none_f"])
    out = corner.run("benches/model/integrator_dc.sp")
    params.update(figures(out, ("reset_ohm", "leakage_a")))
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
    """Run conversions of (periods, Vpp) on the model and the sequencer in
    Icarus; return the change of VOUT of each."""
    if not conversions:
        raise MeasureError("no conversion to run")
    listing = os.path.join(folder, "conversions.txt")
    with open(listing, "w") as handle:
        for periods, vpp in conversions:
            handle.write(f"{periods} {vpp:.6f}\n")
    binary = os.path.join(folder, "conversion_tb.vvp")
    sources = [os.path.join(ROOT, path) for path in
               ("rtl/gb_sequencer.sv", "model/gb_detector_model.sv", "tb/gb_conversion_tb.sv")]
    print(f"model: compiling the model and the sequencer", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], check=True, cwd=folder)
    print(f"model: running {len(conversions)} conversions", flush=True)
    result = subprocess.run(["vvp", "-n", binary, f"+gb_params={params_path}", f"+conversions={listing}"],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise MeasureError(f"model run failed, see model.log: {(result.stdout + result.stderr).strip()[-300:]}")
    return parse_conversions(result.stdout, conversions)


def parse_conversions(text, conversions):
    changes = []
    for line in text.splitlines():
        match = re.match(r"^conversion periods = (\d+) vpp = (\S+) change = (\S+)$", line.strip())
        if match:
            changes.append((int(match.group(1)), float(match.group(2)), float(match.group(3))))
    if len(changes) != len(conversions):
        raise MeasureError(f"model printed {len(changes)} conversions of {len(conversions)}")
    for (periods, vpp), (got_periods, got_vpp, change) in zip(conversions, changes):
        if periods != got_periods or abs(vpp - got_vpp) > 1e-6:
            raise MeasureError(f"model ran {got_periods} periods at {got_vpp} Vpp in place of {periods} at {vpp}")
        if not math.isfinite(change):
            raise MeasureError("model output is not finite")
    return [change for *_, change in changes]
