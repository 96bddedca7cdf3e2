"""Tests of the detector model and of the scripts that feed it."""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gbmodel  # noqa: E402
import period_sweep  # noqa: E402
from gbmeasure import MeasureError  # noqa: E402

PERIOD = 1.0 / 12e6
IDEAL = os.path.join(CASES, "model_params_ideal.txt")
PEAK_NAMES = ("peak_gain_ohm", "peak_offset_v", "peak_tau_s")


def params_file(folder, **changes):
    """The ideal parameter file with some values changed."""
    lines = []
    with open(IDEAL) as handle:
        for line in handle:
            name = line.split("=")[0].strip()
            if name in changes:
                line = f"{name} = {changes.pop(name)}\n"
            lines.append(line)
    assert not changes, f"unknown parameters {changes}"
    path = os.path.join(folder, "params.txt")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path


def run_model_tb(folder, params, vpp=2.0, periods=4, model=None, peak=False, dc=None, window_ns=None,
                 with_integ=False):
    """One conversion of the model with ideal controls; returns VOUT as the window
    opens and its change to one period after the window. With dc the input is held
    at that many volts, window_ns sets the window's length, and with_integ raises
    INTEG beside TRACK in peak mode."""
    model = model or os.path.join(ROOT, "model", "gb_detector_model.sv")
    binary = os.path.join(folder, "model_tb.vvp")
    print(f"compiling {os.path.basename(model)}")
    subprocess.run(["iverilog", "-g2012", "-o", binary, model, os.path.join(ROOT, "tb", "gb_model_tb.sv")],
                   check=True)
    arguments = [f"+gb_params={params}", f"+periods={periods}", f"+mode={int(peak)}"]
    if dc is None:
        arguments.append(f"+amplitude={vpp / 2}")
    else:
        arguments += [f"+amplitude={dc}", "+dc=1"]
    if window_ns is not None:
        arguments.append(f"+window_ns={window_ns}")
    if with_integ:
        arguments.append("+with_integ=1")
    print(f"running {' '.join(arguments[1:])}")
    result = subprocess.run(["vvp", "-n", binary, *arguments], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise MeasureError(result.stdout + result.stderr)
    found = {}
    for name in ("vout_before", "vout_change"):
        values = re.findall(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
        assert len(values) == 1, result.stdout
        found[name] = float(values[0])
    return found["vout_before"], found["vout_change"]


def run_conversion(folder, params, vpp=2.0, periods=4, model=None, **options):
    """The change of VOUT of one conversion with ideal controls."""
    return run_model_tb(folder, params, vpp, periods, model, **options)[1]


def half_wave(peak, offset):
    """Average over a period of max(peak*sin - offset, 0)."""
    return (2 * math.sqrt(peak ** 2 - offset ** 2) - offset * (math.pi - 2 * math.asin(offset / peak))) / (2 * math.pi)


def expected(vpp=2.0, periods=4, gm=100e-6, offset=0.0, dead=0.0, bank=6.0e-12, load=1e-12):
    peak = gm * vpp / 2
    capacitance = bank * periods + load
    charge = periods * PERIOD * (half_wave(peak, offset) + half_wave(peak, offset)) - 2 * periods * dead
    return charge / capacitance


def within(value, target, tolerance=2e-4):
    return abs(value / target - 1) < tolerance


def follower_crest(base, amplitude, tau, lobes, period=PERIOD):
    """Crest that a one-way follower of time constant tau holds after the given number
    of full-wave lobes base + amplitude*|sin|, starting from zero. Within a lobe the
    tracking solution is the sine's steady-state response plus a decaying term, and
    tracking stops where the target falls back to the follower."""
    omega = 2 * math.pi / period
    lag = math.atan(omega * tau)
    gain = 1 / math.sqrt(1 + (omega * tau) ** 2)
    held = 0.0
    for _ in range(lobes):
        if held >= base + amplitude:
            continue
        start = 0.0 if held <= base else math.asin((held - base) / amplitude) / omega
        excess = held - (base + amplitude * gain * math.sin(omega * start - lag))

        def gap(t):
            follower = base + amplitude * gain * math.sin(omega * t - lag) + excess * math.exp(-(t - start) / tau)
            return base + amplitude * math.sin(omega * t) - follower, follower

        # Step to the end of tracking, then bisect.
        step = tau / 50
        t = start + step
        while gap(t)[0] > 0 and t < period / 2:
            t += step
        low, high = t - step, t
        for _ in range(60):
            middle = (low + high) / 2
            if gap(middle)[0] > 0:
                low = middle
            else:
                high = middle
        held = gap(low)[1]
    return held


# known answers

def test_ideal_detector_gives_two_over_pi(tmp_path):
    change = run_conversion(str(tmp_path), IDEAL)
    ideal = 2 / math.pi * 4 * PERIOD * 100e-6 / (4 * 6.0e-12 + 1e-12)
    assert within(change, ideal), (change, ideal)


def test_eight_periods_use_eight_banks(tmp_path):
    change = run_conversion(str(tmp_path), IDEAL, periods=8)
    assert within(change, expected(periods=8)), change


def test_dead_charge_and_offset(tmp_path):
    params = params_file(str(tmp_path), dead_charge_c=20e-15, offset_a_a=3e-6, offset_b_a=3e-6)
    change = run_conversion(str(tmp_path), params)
    assert within(change, expected(offset=3e-6, dead=20e-15)), (change, expected(offset=3e-6, dead=20e-15))


def test_dead_charge_follows_the_peak(tmp_path):
    # 20 fC at 100 uA and 5 fC a natural log give 13.07 fC at 0.5 Vpp (25 uA peak)
    law = dict(dead_charge_c=20e-15, dead_charge_log_c=5e-15, dead_peak_a=100e-6)
    small = run_conversion(str(tmp_path), params_file(str(tmp_path), **law), vpp=0.5)
    dead = 20e-15 + 5e-15 * math.log(0.25)
    assert within(small, expected(vpp=0.5, dead=dead)), (small, expected(vpp=0.5, dead=dead))
    assert not within(small, expected(vpp=0.5, dead=20e-15))
    full = run_conversion(str(tmp_path), params_file(str(tmp_path), **law))
    assert within(full, expected(dead=20e-15)), full


def test_dead_charge_slope_sign(tmp_path):
    law = dict(dead_charge_c=20e-15, dead_charge_log_c=-5e-15, dead_peak_a=100e-6)
    change = run_conversion(str(tmp_path), params_file(str(tmp_path), **law), vpp=0.5)
    assert within(change, expected(vpp=0.5, dead=20e-15 - 5e-15 * math.log(0.25)))


def test_close_charge_at_eight_periods(tmp_path):
    # -0.5 pF a volt on the eight banks and the ADC (49 pF) lowers VOUT by 1.02 %, and -20 fC
    # adds 0.41 mV below it
    params = params_file(str(tmp_path), close_charge_c=-20e-15, close_charge_c_per_v=-0.5e-12)
    change = run_conversion(str(tmp_path), params, periods=8)
    plain = expected(periods=8)
    capacitance = 8 * 6.0e-12 + 1e-12
    target = plain + (-20e-15 - 0.5e-12 * plain) / capacitance
    assert within(change, target), (change, target)
    assert not within(change, plain)


def test_close_charge_is_a_cubic_in_vout(tmp_path):
    terms = dict(close_charge_c_per_v2=-0.2e-12, close_charge_c_per_v3=0.1e-12)
    change = run_conversion(str(tmp_path), params_file(str(tmp_path), **terms), vpp=1.0)
    plain = expected(vpp=1.0)
    target = plain + (-0.2e-12 * plain ** 2 + 0.1e-12 * plain ** 3) / (4 * 6.0e-12 + 1e-12)
    assert within(change, target, 2e-5), (change, target)


def test_cross_coupling_joins_cint_below_eight_periods(tmp_path):
    # 250 fF more at four periods lowers the output by 1 % of 25 pF, and none at eight
    params = params_file(str(tmp_path), cint_cross_4_f=0.25e-12, cint_cross_7_f=1e-12)
    four = run_conversion(str(tmp_path), params)
    assert within(four, expected() * 25e-12 / 25.25e-12), four
    eight = run_conversion(str(tmp_path), params, periods=8)
    assert within(eight, expected(periods=8)), eight


def test_cross_coupling_by_bank_count(tmp_path):
    params = params_file(str(tmp_path), cint_cross_4_f=1e-12, cint_cross_7_f=0.49e-12)
    change = run_conversion(str(tmp_path), params, periods=7)
    assert within(change, expected(periods=7) * 43e-12 / 43.49e-12), change


def test_offset_into_x_lowers_the_output(tmp_path):
    low = run_conversion(str(tmp_path), params_file(str(tmp_path), offset_a_a=3e-6, offset_b_a=3e-6))
    high = run_conversion(str(tmp_path), params_file(str(tmp_path), offset_a_a=-3e-6, offset_b_a=-3e-6))
    assert low < expected() < high
    assert within(high, expected(offset=-3e-6))


# peak mode known answers, ideal file: 10 kOhm, 20 mV offset, 1 ns

PEAK_GAIN = 1e4
PEAK_OFFSET = 0.02
PEAK_TAU = 1e-9


def test_peak_mode_reaches_the_target_of_a_constant_current(tmp_path):
    # 4 uA of pedestal and 0.8 of 50 uA give 44 uA, so 0.46 V after 83 time constants
    params = params_file(str(tmp_path), pedestal_a=4e-6, mirror_gain=0.8)
    before, change = run_model_tb(str(tmp_path), params, peak=True, dc=0.5, periods=1)
    assert abs(before) < 1e-9, before
    assert change == pytest.approx(0.46, rel=1e-6)


def test_peak_mode_tracks_with_its_time_constant(tmp_path):
    target = PEAK_OFFSET + PEAK_GAIN * 50e-6
    for window in (1.0, 2.0):
        change = run_conversion(str(tmp_path), IDEAL, peak=True, dc=0.5, window_ns=window)
        assert change == pytest.approx(target * (1 - math.exp(-window * 1e-9 / PEAK_TAU)), rel=1e-6), window


def test_peak_mode_holds_the_crest_of_the_sine(tmp_path):
    # The follower lags the 12 MHz crest by 0.10 % after two lobes and 0.03 % after four.
    for periods in (1, 2):
        change = run_conversion(str(tmp_path), IDEAL, vpp=2.0, periods=periods, peak=True)
        crest = follower_crest(PEAK_OFFSET, PEAK_GAIN * 100e-6, PEAK_TAU, 2 * periods)
        assert within(change, crest, 1e-5), (periods, change, crest)
        assert not within(change, PEAK_OFFSET + PEAK_GAIN * 100e-6, 2e-4)


def test_peak_mode_droops_on_bank_zero_alone(tmp_path):
    # 0.1 uA for one period on 1 pF fixed, bank 0 and the ADC's 1 pF, 8 pF in all, is 1.042 mV
    params = params_file(str(tmp_path), leakage_a=1e-7, cint_fixed_f=1e-12, cint_cross_4_f=1e-12)
    before, change = run_model_tb(str(tmp_path), params, peak=True, dc=0.5, periods=1)
    droop = 1e-7 * PERIOD / 8e-12
    # The bench reads VOUT as the window opens up to one model step behind, 50 ps of droop.
    assert before == pytest.approx(-droop, rel=1e-3)
    assert before + change == pytest.approx(PEAK_OFFSET + PEAK_GAIN * 50e-6 - droop, rel=1e-6)


def test_peak_mode_takes_no_closing_step(tmp_path):
    params = params_file(str(tmp_path), close_charge_c=-20e-15, close_charge_c_per_v=-0.5e-12)
    for with_integ in (False, True):
        change = run_conversion(str(tmp_path), params, peak=True, dc=0.5, periods=1, with_integ=with_integ)
        assert change == pytest.approx(PEAK_OFFSET + PEAK_GAIN * 50e-6, rel=1e-6), with_integ


# slips that the known answers must catch

def mutated_model(folder, old, new):
    with open(os.path.join(ROOT, "model", "gb_detector_model.sv")) as handle:
        text = handle.read()
    assert text.count(old) == 1, f"{old!r} not found once in the model"
    path = os.path.join(folder, "gb_detector_model.sv")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    return path


def test_known_answer_catches_doubled_cint(tmp_path):
    model = mutated_model(str(tmp_path), "cint_bank * (4 +", "2.0 * cint_bank * (4 +")
    change = run_conversion(str(tmp_path), IDEAL, model=model)
    assert not within(change, expected())


def test_known_answer_catches_close_charge_taken_twice(tmp_path):
    model = mutated_model(str(tmp_path), "v_out = v_out + closing(v_out) / cint(on_bank, on_peak);",
                          "v_out = v_out + 2.0 * closing(v_out) / cint(on_bank, on_peak);")
    change = run_conversion(str(tmp_path), params_file(str(tmp_path), close_charge_c_per_v=-0.5e-12), model=model)
    plain = expected()
    assert not within(change, plain * (1 - 0.5e-12 / 25e-12))


def test_known_answer_catches_a_fixed_dead_charge(tmp_path):
    model = mutated_model(str(tmp_path), "withheld = dead_at(swing);", "withheld = dead_charge;")
    law = dict(dead_charge_c=20e-15, dead_charge_log_c=5e-15, dead_peak_a=100e-6)
    change = run_conversion(str(tmp_path), params_file(str(tmp_path), **law), vpp=0.5, model=model)
    assert not within(change, expected(vpp=0.5, dead=20e-15 + 5e-15 * math.log(0.25)))


def test_known_answer_catches_swapped_offset_sign(tmp_path):
    model = mutated_model(str(tmp_path), "* (1.0 - compression * v * v) - offset", "* (1.0 - compression * v * v) + offset")
    params = params_file(str(tmp_path), offset_a_a=3e-6, offset_b_a=3e-6)
    change = run_conversion(str(tmp_path), params, model=model)
    assert not within(change, expected(offset=3e-6))


def test_known_answer_catches_a_doubled_time_constant(tmp_path):
    model = mutated_model(str(tmp_path), "(1.0 - $exp(-dt / peak_tau))", "(1.0 - $exp(-dt / (2.0 * peak_tau)))")
    change = run_conversion(str(tmp_path), IDEAL, model=model, peak=True, dc=0.5, window_ns=1.0)
    assert change != pytest.approx(0.52 * (1 - math.exp(-1)), rel=1e-3)


def test_known_answer_catches_a_reversed_tracking_test(tmp_path):
    model = mutated_model(str(tmp_path), "on_track && target > v_out", "on_track && target < v_out")
    change = run_conversion(str(tmp_path), IDEAL, model=model, peak=True, dc=0.5, periods=1)
    assert change != pytest.approx(0.52, rel=1e-3)


def test_known_answer_catches_every_bank_in_peak_mode(tmp_path):
    model = mutated_model(str(tmp_path), "return cint_fixed + cint_bank + CLOAD;",
                          "return cint_fixed + 4.0 * cint_bank + CLOAD;")
    params = params_file(str(tmp_path), leakage_a=1e-7, cint_fixed_f=1e-12)
    before, _ = run_model_tb(str(tmp_path), params, model=model, peak=True, dc=0.5, periods=1)
    assert before != pytest.approx(-1e-7 * PERIOD / 8e-12, rel=1e-3)


def test_known_answer_catches_a_closing_step_in_peak_mode(tmp_path):
    model = mutated_model(str(tmp_path), "!on_reset && !on_peak) begin", "!on_reset) begin")
    params = params_file(str(tmp_path), close_charge_c=-20e-15, close_charge_c_per_v=-0.5e-12)
    change = run_conversion(str(tmp_path), params, model=model, peak=True, dc=0.5, periods=1, with_integ=True)
    assert change != pytest.approx(0.52, rel=1e-4)


def test_known_answer_catches_integration_in_peak_mode(tmp_path):
    model = mutated_model(str(tmp_path), "else if (on_integ && !on_peak)", "else if (on_integ)")
    change = run_conversion(str(tmp_path), IDEAL, model=model, peak=True, dc=0.5, periods=1, with_integ=True)
    assert change != pytest.approx(0.52, rel=1e-4)


# parameter files that must fail

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot open"):
        run_conversion(str(tmp_path), os.path.join(str(tmp_path), "none.txt"))


def test_garbled_parameter_fails(tmp_path):
    with pytest.raises(MeasureError, match="garbled"):
        run_conversion(str(tmp_path), params_file(str(tmp_path), gm_a_per_v="1e-4x"))


def test_missing_parameter_fails(tmp_path):
    path = os.path.join(str(tmp_path), "params.txt")
    with open(IDEAL) as source, open(path, "w") as handle:
        handle.writelines(line for line in source if not line.startswith("dead_charge_c"))
    with pytest.raises(MeasureError, match="dead_charge_c missing"):
        run_conversion(str(tmp_path), path)


@pytest.mark.parametrize("name", ["dead_charge_log_c", "dead_peak_a", "close_charge_c", "close_charge_c_per_v3",
                                  "cint_cross_4_f", "cint_cross_7_f", *PEAK_NAMES])
def test_missing_new_parameter_fails(tmp_path, name):
    path = os.path.join(str(tmp_path), "params.txt")
    with open(IDEAL) as source, open(path, "w") as handle:
        handle.writelines(line for line in source if line.split("=")[0].strip() != name)
    with pytest.raises(MeasureError, match=f"{name} missing"):
        run_conversion(str(tmp_path), path)


def test_garbled_new_parameter_fails(tmp_path):
    with pytest.raises(MeasureError, match="garbled"):
        run_conversion(str(tmp_path), params_file(str(tmp_path), close_charge_c_per_v="-3.2e-13 C"))
    with pytest.raises(MeasureError, match="garbled"):
        run_conversion(str(tmp_path), params_file(str(tmp_path), peak_tau_s="1e-9 s"))


def test_nonpositive_dead_peak_fails(tmp_path):
    with pytest.raises(MeasureError, match="physical range"):
        run_conversion(str(tmp_path), params_file(str(tmp_path), dead_peak_a="0"))


@pytest.mark.parametrize("name", ["peak_gain_ohm", "peak_tau_s"])
def test_nonpositive_peak_parameter_fails(tmp_path, name):
    with pytest.raises(MeasureError, match="physical range"):
        run_conversion(str(tmp_path), params_file(str(tmp_path), **{name: "0"}))


def test_parameter_files_hold_every_name_once():
    # The peak detector's names join the block runs' list once their fits exist.
    wanted = set(gbmodel.PARAM_NAMES) | set(PEAK_NAMES)
    for path in (IDEAL, os.path.join(CASES, "seqbench_params.txt")):
        with open(path) as handle:
            names = [line.split("=")[0].strip() for line in handle if line.strip() and not line.startswith("#")]
        assert len(names) == len(set(names)) and set(names) == wanted, path


def run_sequencer_bench(folder, name, value):
    """Run the sequencer bench on RTL with one parameter of its file set to value;
    return what it printed."""
    lines = []
    with open(os.path.join(CASES, "seqbench_params.txt")) as handle:
        for line in handle:
            lines.append(f"{name} = {value}\n" if line.split("=")[0].strip() == name else line)
    params = os.path.join(str(folder), "params.txt")
    with open(params, "w") as handle:
        handle.writelines(lines)
    binary = os.path.join(str(folder), "seq_tb.vvp")
    print("compiling the sequencer bench on RTL")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "tb", "gb_sequencer_model_tb.sv"),
                    os.path.join(ROOT, "model", "gb_detector_model.sv"), os.path.join(ROOT, "rtl", "gb_sequencer.sv")],
                   check=True)
    print(f"running it with {name} = {value}")
    result = subprocess.run(["vvp", "-n", binary, f"+gb_params={params}"], capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


@pytest.mark.parametrize("name", ["dead_charge_log_c", "close_charge_c_per_v", "cint_cross_5_f"])
def test_sequencer_bench_refuses_terms_of_its_closed_form(tmp_path, name):
    assert f"{name} must be 0" in run_sequencer_bench(tmp_path, name, "1e-15")


def test_sequencer_bench_refuses_a_slow_peak_detector(tmp_path):
    assert "peak_tau_s must be at most" in run_sequencer_bench(tmp_path, "peak_tau_s", "1e-9")


def test_unknown_parameter_fails(tmp_path):
    path = shutil.copy(IDEAL, os.path.join(str(tmp_path), "params.txt"))
    with open(path, "a") as handle:
        handle.write("gain_a_per_v = 1e-4\n")
    with pytest.raises(MeasureError, match="unknown parameter"):
        run_conversion(str(tmp_path), path)


# parameter derivations

def test_transconductance_fit():
    volts = np.arange(-1.0, 1.0001, 0.05)
    current = 3e-6 + 105e-6 * volts * (1 - 0.002 * volts ** 2) + 1e-6 * volts ** 2
    gain, compression = gbmodel.fit_transconductance(volts, current)
    assert gain == pytest.approx(105e-6, rel=1e-6)
    assert compression == pytest.approx(0.002, rel=1e-4)
    gain, compression = gbmodel.fit_transconductance(volts, -current)
    assert gain == pytest.approx(105e-6, rel=1e-6)
    assert compression == pytest.approx(0.002, rel=1e-4)


def test_transconductance_fit_needs_a_symmetric_sweep():
    volts = np.arange(0.0, 1.0001, 0.05)
    with pytest.raises(MeasureError):
        gbmodel.fit_transconductance(volts, 1e-4 * volts)


def test_dead_charge():
    peak = 100e-6
    assert gbmodel.dead_charge(peak, 2 / math.pi * peak - 1e-6) == pytest.approx(1e-6 * PERIOD / 2)
    assert gbmodel.dead_charge(peak, 2 / math.pi * peak) == pytest.approx(0.0, abs=1e-24)
    with pytest.raises(MeasureError):
        gbmodel.dead_charge(peak, 0.0)


def rectified_from_law(peaks, at_reference, slope, reference):
    """Full-wave averages that a pair with the given dead-charge law delivers."""
    return [2 / math.pi * peak - 2 * (at_reference + slope * math.log(peak / reference)) / PERIOD
            for peak in peaks]


def test_dead_law_fit():
    peaks = [13.1e-6, 26.2e-6, 52.4e-6, 104.9e-6]
    averages = rectified_from_law(peaks, 19.8e-15, 4.6e-15, 104.9e-6)
    at_peak, slope, reference, residual = gbmodel.fit_dead_law(peaks, averages)
    assert at_peak == pytest.approx(19.8e-15, rel=1e-6)
    assert slope == pytest.approx(4.6e-15, rel=1e-6)
    assert reference == 104.9e-6
    assert residual < 1e-20


def test_dead_law_fit_in_any_order():
    peaks = [104.9e-6, 13.1e-6, 52.4e-6, 26.2e-6]
    averages = rectified_from_law(peaks, 19.8e-15, -3.0e-15, 104.9e-6)
    at_peak, slope, reference, _ = gbmodel.fit_dead_law(peaks, averages)
    assert (at_peak, slope, reference) == (pytest.approx(19.8e-15, rel=1e-6), pytest.approx(-3.0e-15, rel=1e-6), 104.9e-6)
    at_peak, slope, reference, _ = gbmodel.fit_dead_law(peaks[::-1], averages[::-1])
    assert slope == pytest.approx(-3.0e-15, rel=1e-6)


def test_dead_law_fit_reports_a_bend():
    peaks = [13.1e-6, 26.2e-6, 52.4e-6, 104.9e-6]
    averages = rectified_from_law(peaks, 19.8e-15, 4.6e-15, 104.9e-6)
    averages[1] -= 2 * 1e-15 / PERIOD
    *_, residual = gbmodel.fit_dead_law(peaks, averages)
    assert 0.5e-15 < residual < 1e-15


def test_dead_law_fit_refuses_bad_runs():
    peaks = [13.1e-6, 26.2e-6, 52.4e-6, 104.9e-6]
    averages = rectified_from_law(peaks, 19.8e-15, 4.6e-15, 104.9e-6)
    with pytest.raises(MeasureError, match="at least 3"):
        gbmodel.fit_dead_law(peaks[:2], averages[:2])
    with pytest.raises(MeasureError, match="at least 3"):
        gbmodel.fit_dead_law(peaks, averages[:3])
    with pytest.raises(MeasureError, match="repeat"):
        gbmodel.fit_dead_law([13.1e-6, 13.1e-6, 52.4e-6, 104.9e-6], averages)
    with pytest.raises(MeasureError, match="not finite"):
        gbmodel.fit_dead_law(peaks, averages[:3] + [float("nan")])
    with pytest.raises(MeasureError, match="no current"):
        gbmodel.fit_dead_law(peaks, averages[:3] + [0.0])


def close_steps(levels, coefficients, capacitance):
    return [sum(c * level ** k for k, c in enumerate(coefficients)) / capacitance for level in levels]


def test_close_charge_fit():
    levels = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
    truth = [-1.5e-14, -3.2e-13, 1.8e-13, -2.5e-14]
    coefficients, residual = gbmodel.fit_close_charge(levels, close_steps(levels, truth, 25.8e-12), 25.8e-12)
    for got, want in zip(coefficients, truth):
        assert got == pytest.approx(want, rel=1e-6)
    assert residual < 1e-12


def test_close_charge_fit_in_any_order():
    levels = [1.5, 0.1, 0.9, 0.3, 1.3, 0.5, 1.1, 0.7]
    truth = [2e-14, -1e-13, 0.0, 0.0]
    coefficients, _ = gbmodel.fit_close_charge(levels, close_steps(levels, truth, 25.8e-12), 25.8e-12)
    assert coefficients[0] == pytest.approx(2e-14, rel=1e-6)
    assert coefficients[1] == pytest.approx(-1e-13, rel=1e-6)
    assert abs(coefficients[2]) < 1e-20 and abs(coefficients[3]) < 1e-20


def test_close_charge_fit_refuses_bad_runs():
    levels = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
    steps = close_steps(levels, [-1.5e-14, -3.2e-13, 1.8e-13, -2.5e-14], 25.8e-12)
    with pytest.raises(MeasureError, match="at least 5"):
        gbmodel.fit_close_charge(levels[:4], steps[:4], 25.8e-12)
    with pytest.raises(MeasureError, match="at least 5"):
        gbmodel.fit_close_charge(levels, steps[:7], 25.8e-12)
    with pytest.raises(MeasureError, match="not finite"):
        gbmodel.fit_close_charge(levels, steps[:7] + [float("nan")], 25.8e-12)
    with pytest.raises(MeasureError, match="repeat"):
        gbmodel.fit_close_charge(levels[:7] + [0.1], steps, 25.8e-12)
    with pytest.raises(MeasureError, match="capacitance"):
        gbmodel.fit_close_charge(levels, steps, 0.0)


def test_close_departure_of_a_bow():
    # A bow c (v - 0.8)^2 on a sloped step leaves 0.28 c at the ends after the line fit.
    levels = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
    steps = [-1.45e-3 + 0.5e-3 * v + 1e-3 * (v - 0.8) ** 2 for v in levels]
    assert gbmodel.close_departure(levels, steps) == pytest.approx(0.28e-3, rel=1e-6)
    assert gbmodel.close_departure(levels[::-1], steps[::-1]) == pytest.approx(0.28e-3, rel=1e-6)
    assert gbmodel.close_departure(levels, [2 * step for step in steps]) == pytest.approx(0.56e-3, rel=1e-6)


def test_close_departure_of_a_line():
    levels = [1.5, 0.1, 0.9, 0.3]
    assert gbmodel.close_departure(levels, [-1.45e-3 + 0.5e-3 * v for v in levels]) < 1e-12


def test_close_departure_refuses_bad_runs():
    levels = [0.1, 0.3, 0.5, 0.7]
    steps = [-1.4e-3, -1.3e-3, -1.2e-3, -1.1e-3]
    with pytest.raises(MeasureError, match="at least 3"):
        gbmodel.close_departure(levels[:2], steps[:2])
    with pytest.raises(MeasureError, match="at least 3"):
        gbmodel.close_departure(levels, steps[:3])
    with pytest.raises(MeasureError, match="not finite"):
        gbmodel.close_departure(levels, steps[:3] + [float("nan")])
    with pytest.raises(MeasureError, match="repeat"):
        gbmodel.close_departure([0.1, 0.3, 0.5, 0.1], steps)


def test_mirror_fit():
    current_in = np.arange(0, 131e-6, 10e-6)
    gain, pedestal = gbmodel.fit_mirror(current_in, 10.6e-6 + 0.9996 * current_in)
    assert gain == pytest.approx(0.9996, rel=1e-9)
    assert pedestal == pytest.approx(10.6e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        gbmodel.fit_mirror(current_in, 10.6e-6 - 0.5 * current_in)


def test_peak_fit():
    current_in = np.arange(5e-6, 106e-6, 20e-6)
    held = 0.012 + 8200 * (10.2e-6 + 0.998 * current_in)
    gain, offset, residual = gbmodel.fit_peak(current_in, held, 0.998, 10.2e-6)
    assert gain == pytest.approx(8200, rel=1e-9)
    assert offset == pytest.approx(0.012, abs=1e-9)
    assert residual < 1e-9


def test_peak_fit_in_any_order():
    current_in = np.array([45e-6, 5e-6, 105e-6, 25e-6])
    held = -0.004 + 8500 * (10e-6 + 1.0 * current_in)
    gain, offset, _ = gbmodel.fit_peak(current_in, held, 1.0, 10e-6)
    assert gain == pytest.approx(8500, rel=1e-9)
    assert offset == pytest.approx(-0.004, abs=1e-9)


def test_peak_fit_takes_the_mirror_gain():
    # The same held levels through a mirror of twice the gain give half the detector's gain.
    current_in = np.arange(5e-6, 106e-6, 20e-6)
    held = 8000 * current_in
    gain, _, _ = gbmodel.fit_peak(current_in, held, 2.0, 0.0)
    assert gain == pytest.approx(4000, rel=1e-9)


def test_peak_fit_reports_a_bend():
    current_in = np.arange(5e-6, 106e-6, 20e-6)
    held = 8200 * current_in
    held[-1] -= 0.02
    *_, residual = gbmodel.fit_peak(current_in, held, 1.0, 0.0)
    assert residual > 5e-3


def test_peak_fit_refuses_bad_runs():
    current_in = np.arange(5e-6, 106e-6, 20e-6)
    held = 8200 * current_in
    with pytest.raises(MeasureError):
        gbmodel.fit_peak(current_in[:2], held[:2], 1.0, 0.0)
    with pytest.raises(MeasureError):
        gbmodel.fit_peak(current_in, held[:-1], 1.0, 0.0)
    with pytest.raises(MeasureError):
        gbmodel.fit_peak(current_in, np.where(current_in > 50e-6, np.nan, held), 1.0, 0.0)
    with pytest.raises(MeasureError):
        gbmodel.fit_peak(np.full(6, 5e-6), held, 1.0, 0.0)
    with pytest.raises(MeasureError):
        gbmodel.fit_peak(current_in, held[::-1], 1.0, 0.0)
    with pytest.raises(MeasureError):
        gbmodel.fit_peak(current_in, held, 0.0, 0.0)


def test_output_ceiling():
    volts = np.arange(0.1, 2.9001, 0.02)
    current = 80e-6 * np.clip((2.0 - volts) / 0.2, 0, 1)
    current[volts < 1.8] = 80e-6
    assert gbmodel.output_ceiling(volts, current, 0.5) == pytest.approx(1.802, abs=1e-3)
    assert gbmodel.output_ceiling(volts, np.full_like(volts, 80e-6), 0.5) == pytest.approx(2.9)
    with pytest.raises(MeasureError):
        gbmodel.output_ceiling(volts[::-1], current[::-1], 0.5)


def test_bank_capacitance_in_both_orders():
    fixed, bank = gbmodel.bank_capacitance(49.4e-12, 0.2e-12)
    assert fixed == pytest.approx(0.2e-12)
    assert bank == pytest.approx(6.15e-12)
    with pytest.raises(MeasureError):
        gbmodel.bank_capacitance(0.2e-12, 49.4e-12)


def test_cross_capacitance():
    # complements of 22.8692 and 22.8623 pF with 44.8454 and 0.7764 pF all on and all off
    assert gbmodel.cross_capacitance(44.8454e-12, 0.7764e-12, 22.8692e-12, 22.8623e-12) == pytest.approx(54.85e-15, rel=1e-3)
    assert gbmodel.cross_capacitance(44.8454e-12, 0.7764e-12, 22.8623e-12, 22.8692e-12) == pytest.approx(54.85e-15, rel=1e-3)
    # moving a unit from one half to the other leaves the coupling alone
    assert gbmodel.cross_capacitance(44.8454e-12, 0.7764e-12, 21.3442e-12, 24.3873e-12) == pytest.approx(54.85e-15, rel=1e-3)


def test_cross_capacitance_refuses_bad_runs():
    with pytest.raises(MeasureError, match="out of order"):
        gbmodel.cross_capacitance(0.7764e-12, 44.8454e-12, 22.8692e-12, 22.8623e-12)
    with pytest.raises(MeasureError, match="out of order"):
        gbmodel.cross_capacitance(44.8454e-12, 0.7764e-12, 50e-12, 22.8623e-12)
    with pytest.raises(MeasureError, match="not small"):
        gbmodel.cross_capacitance(44.8454e-12, 0.7764e-12, 23.5e-12, 23.5e-12)


def test_figures():
    text = "noise\nreset_ohm = 56.05\nleakage_a = 1.5e-11\n"
    assert gbmodel.figures(text, ("reset_ohm", "leakage_a")) == {"reset_ohm": 56.05, "leakage_a": 1.5e-11}
    with pytest.raises(MeasureError, match="not printed"):
        gbmodel.figures(text, ("reset_ohm", "c_all_f"))
    with pytest.raises(MeasureError, match="not a number"):
        gbmodel.figures("reset_ohm = abc\n", ("reset_ohm",))
    with pytest.raises(MeasureError, match="twice"):
        gbmodel.figures(text + text, ("reset_ohm",))


def test_parameter_file_needs_every_name(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        gbmodel.write_params(os.path.join(str(tmp_path), "p.txt"), {"gm_a_per_v": 1e-4}, "test")


def test_conversion_list_must_match():
    text = "conversion periods = 4 vpp = 2.000000 mode = 0 change = 0.99\n"
    assert gbmodel.parse_conversions(text, [(4, 2.0)]) == [0.99]
    assert gbmodel.parse_conversions(text, [(4, 2.0, 0)]) == [0.99]
    with pytest.raises(MeasureError):
        gbmodel.parse_conversions(text, [(4, 2.0), (8, 2.0)])
    with pytest.raises(MeasureError):
        gbmodel.parse_conversions(text, [(8, 2.0)])
    with pytest.raises(MeasureError, match="mode"):
        gbmodel.parse_conversions(text, [(4, 2.0, 1)])
    with pytest.raises(MeasureError, match="neither"):
        gbmodel.parse_conversions(text, [(4, 2.0, 2)])
    with pytest.raises(MeasureError):
        gbmodel.parse_conversions(text.replace("mode = 0 ", ""), [(4, 2.0)])


def test_model_runs_both_modes_with_the_sequencer(tmp_path):
    # The integrate conversions around the peak one must read the same.
    changes = gbmodel.run_model(str(tmp_path), IDEAL, [(4, 2.0), (2, 2.0, 1), (4, 2.0), (0, 1.0, 1)])
    ideal = 2 / math.pi * 4 * PERIOD * 100e-6 / (4 * 6.0e-12 + 1e-12)
    assert within(changes[0], ideal) and within(changes[2], ideal), changes
    assert changes[2] == pytest.approx(changes[0], rel=1e-6)
    assert within(changes[1], follower_crest(PEAK_OFFSET, PEAK_GAIN * 100e-6, PEAK_TAU, 4), 1e-5), changes
    assert within(changes[3], follower_crest(PEAK_OFFSET, PEAK_GAIN * 50e-6, PEAK_TAU, 2), 1e-5), changes


def test_model_run_refuses_a_garbled_list(tmp_path):
    with pytest.raises(MeasureError, match="neither"):
        gbmodel.run_model(str(tmp_path), IDEAL, [(4, 2.0, 3)])
    with pytest.raises(MeasureError, match="not"):
        gbmodel.run_model(str(tmp_path), IDEAL, [(4,)])


def test_sweep_takes_the_worst_count_in_both_orders():
    flat = [(4, vpp, 0.5 * vpp) for vpp in (0.25, 1.0, 2.0)]
    bent = [(8, vpp, 0.5 * vpp + (0.01 if vpp == 1.0 else 0.0)) for vpp in (0.25, 1.0, 2.0)]
    for records in (flat + bent, bent + flat):
        accuracy, worst = period_sweep.sweep_accuracy(records)
        assert accuracy[4] == pytest.approx(0.0, abs=1e-9)
        assert worst == accuracy[8] > 0.5
    with pytest.raises(MeasureError):
        period_sweep.sweep_accuracy([])
