"""Tests of the bench measurements."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, SCRIPTS)

import gbmeasure  # noqa: E402


def two_pole_loop(dc_gain, pole1, pole2, frequency):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def two_pole_margin(dc_gain, pole1, pole2):
    # solve |L| = 1 for w^2, then add up the two pole phases
    w1, w2 = 2 * np.pi * pole1, 2 * np.pi * pole2
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - dc_gain ** 2
    w_squared = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    w = math.sqrt(w_squared)
    return 180 - math.degrees(math.atan(w / w1) + math.atan(w / w2)), w / (2 * np.pi)


def write_loop(path, frequency, loop):
    with open(path, "w") as handle:
        for f, value in zip(frequency, loop):
            handle.write(f" {f:.9e} {value.real:.9e} {f:.9e} {value.imag:.9e}\n")


FREQUENCY = np.logspace(3, 10, 351)


# phase margin

def test_phase_margin_known_two_pole():
    loop = two_pole_loop(1e4, 1e3, 10e6, FREQUENCY)
    expected, crossing = two_pole_margin(1e4, 1e3, 10e6)
    margin, found = gbmeasure.phase_margin(FREQUENCY, loop.real, loop.imag)
    assert margin == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(crossing, rel=0.02)


def test_phase_margin_sees_second_pole_move():
    # a second pole at half the frequency must give a clearly lower margin
    loop = two_pole_loop(1e4, 1e3, 5e6, FREQUENCY)
    expected, _ = two_pole_margin(1e4, 1e3, 5e6)
    margin, _ = gbmeasure.phase_margin(FREQUENCY, loop.real, loop.imag)
    assert margin == pytest.approx(expected, abs=0.3)
    assert margin < two_pole_margin(1e4, 1e3, 10e6)[0] - 5


def test_phase_margin_rejects_swapped_sign():
    loop = -two_pole_loop(1e4, 1e3, 10e6, FREQUENCY)
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.phase_margin(FREQUENCY, loop.real, loop.imag)


def test_phase_margin_rejects_gain_below_one():
    loop = two_pole_loop(0.5, 1e3, 10e6, FREQUENCY)
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.phase_margin(FREQUENCY, loop.real, loop.imag)


def test_worst_phase_margin_in_both_orders(tmp_path):
    low = tmp_path / "loopgain_low.dat"
    high = tmp_path / "loopgain_high.dat"
    write_loop(low, FREQUENCY, two_pole_loop(1e4, 1e3, 5e6, FREQUENCY))
    write_loop(high, FREQUENCY, two_pole_loop(1e4, 1e3, 40e6, FREQUENCY))
    expected = two_pole_margin(1e4, 1e3, 5e6)[0]
    for order in ([low, high], [high, low]):
        (margin, _, path), _ = gbmeasure.worst_phase_margin([str(p) for p in order])
        assert margin == pytest.approx(expected, abs=0.3)
        assert path == str(low)


def test_phase_margin_script_fails_without_files(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "phase_margin.py"), "loopgain_"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_phase_margin_script_fails_on_garbled_file():
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "phase_margin.py"), "loopgain_garbled"],
                            env=dict(os.environ, SIGNOFF_DIR=CASES), capture_output=True, text=True)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_phase_margin_script_prints_worst(tmp_path):
    write_loop(tmp_path / "loopgain_1.dat", FREQUENCY, two_pole_loop(1e4, 1e3, 40e6, FREQUENCY))
    write_loop(tmp_path / "loopgain_2.dat", FREQUENCY, two_pole_loop(1e4, 1e3, 5e6, FREQUENCY))
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "phase_margin.py"), "loopgain_"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode == 0
    figure = [line for line in result.stdout.splitlines() if line.startswith("phase_margin_deg")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(two_pole_margin(1e4, 1e3, 5e6)[0], abs=0.3)



# closed-loop bandwidth

def one_pole_gain(dc_gain, pole, frequency):
    return dc_gain / (1 + 1j * frequency / pole)


def run_bandwidth(folder, prefix="peakgain_"):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "closed_loop_bandwidth.py"), prefix, "peak_bandwidth_mhz"],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def test_bandwidth_known_single_pole():
    gain = one_pole_gain(0.9995, 120e6, FREQUENCY)
    bandwidth, low = gbmeasure.bandwidth_3db(FREQUENCY, gain.real, gain.imag)
    assert bandwidth == pytest.approx(120e6, rel=0.005)
    assert low == pytest.approx(0.9995, rel=1e-6)


def test_bandwidth_is_relative_to_own_gain():
    # a gain of 0.5 already sits 6 dB under unity, yet its -3 dB point is still the pole
    gain = one_pole_gain(0.5, 60e6, FREQUENCY)
    bandwidth, _ = gbmeasure.bandwidth_3db(FREQUENCY, gain.real, gain.imag)
    assert bandwidth == pytest.approx(60e6, rel=0.005)


def test_bandwidth_rejects_swapped_sign():
    gain = -one_pole_gain(1.0, 120e6, FREQUENCY)
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.bandwidth_3db(FREQUENCY, gain.real, gain.imag)


def test_bandwidth_rejects_gain_that_never_drops():
    gain = one_pole_gain(1.0, 1e12, FREQUENCY)
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.bandwidth_3db(FREQUENCY, gain.real, gain.imag)


def test_bandwidth_script_prints_lower_in_both_orders(tmp_path):
    for first, second in ((80e6, 150e6), (150e6, 80e6)):
        write_loop(tmp_path / "peakgain_23u.dat", FREQUENCY, one_pole_gain(0.9995, first, FREQUENCY))
        write_loop(tmp_path / "peakgain_115u.dat", FREQUENCY, one_pole_gain(0.9997, second, FREQUENCY))
        result = run_bandwidth(tmp_path)
        assert result.returncode == 0, result.stderr
        figure = [line for line in result.stdout.splitlines() if line.startswith("peak_bandwidth_mhz")]
        assert len(figure) == 1
        assert float(figure[0].split("=")[1]) == pytest.approx(80.0, rel=0.005)


def test_bandwidth_script_fails_when_a_case_never_drops(tmp_path):
    write_loop(tmp_path / "peakgain_23u.dat", FREQUENCY, one_pole_gain(1.0, 80e6, FREQUENCY))
    write_loop(tmp_path / "peakgain_115u.dat", FREQUENCY, one_pole_gain(1.0, 1e12, FREQUENCY))
    result = run_bandwidth(tmp_path)
    assert result.returncode != 0
    assert "peak_bandwidth_mhz" not in result.stdout


def test_bandwidth_script_fails_without_files(tmp_path):
    result = run_bandwidth(tmp_path)
    assert result.returncode != 0
    assert "peak_bandwidth_mhz" not in result.stdout


def test_bandwidth_script_fails_on_garbled_file():
    result = run_bandwidth(CASES, "peakgain_garbled")
    assert result.returncode != 0
    assert "peak_bandwidth_mhz" not in result.stdout


# accuracy

def test_accuracy_of_a_straight_line_is_zero():
    amplitudes = np.arange(1, 9) * 0.25
    spread, _, slope, intercept = gbmeasure.accuracy(amplitudes, 0.5 * amplitudes + 0.14)
    assert spread == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(0.5)
    assert intercept == pytest.approx(0.14)


def test_accuracy_known_bump():
    # residuals of a middle bump d are -d/3, 2d/3, -d/3, so the spread is d over Vout,max
    spread, linearity, _, _ = gbmeasure.accuracy([0.0, 1.0, 2.0], [0.0, 1.01, 2.0])
    assert spread == pytest.approx(0.5, rel=1e-6)
    assert linearity[1] > 0 > linearity[0]


def test_accuracy_scales_with_full_scale():
    amplitudes = np.arange(1, 9) * 0.25
    bumped = 0.5 * amplitudes + 0.1
    bumped[2] += 0.001
    scaled = 3.0 * bumped - 0.2
    first, _, _, _ = gbmeasure.accuracy(amplitudes, bumped)
    second, _, _, _ = gbmeasure.accuracy(amplitudes, scaled)
    # residuals scale with the gain, and the spread is shared out over the new full scale
    assert first > 0.05
    assert second == pytest.approx(first * 3 * 1.1 / (3 * 1.1 - 0.2), rel=1e-6)


def test_accuracy_order_of_points_does_not_matter():
    amplitudes = np.array([0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0])
    outputs = 0.5 * amplitudes + 0.1 + np.array([0, 0.002, 0, 0, -0.001, 0, 0, 0])
    forward = gbmeasure.accuracy(amplitudes, outputs)[0]
    backward = gbmeasure.accuracy(amplitudes[::-1], outputs[::-1])[0]
    assert forward == pytest.approx(backward)


def test_accuracy_rejects_bad_input():
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.accuracy([0.25, 0.5], [0.1, 0.2])
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.accuracy([0.25, 0.5, 0.75], [0.3, 0.2, 0.1])
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.accuracy([0.25, 0.5, 0.5], [0.1, 0.2, 0.2])


def test_accuracy_script_fails_on_garbled_file():
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "accuracy_fit.py"), "accuracy_garbled.txt"],
                            env=dict(os.environ, SIGNOFF_DIR=CASES), capture_output=True, text=True)
    assert result.returncode != 0
    assert "accuracy_pct" not in result.stdout


def test_accuracy_script_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "accuracy_fit.py"), "accuracy.txt"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0


def test_accuracy_script_known_case():
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "accuracy_fit.py"), "accuracy_bump.txt"],
                            env=dict(os.environ, SIGNOFF_DIR=CASES), capture_output=True, text=True)
    assert result.returncode == 0
    figure = [line for line in result.stdout.splitlines() if line.startswith("accuracy_pct")]
    assert float(figure[0].split("=")[1]) == pytest.approx(0.5, rel=1e-3)


# wake

def wake_record(ready_at, offset_a_at, offset_b_at, sign_a=1.0):
    time = np.linspace(0, 3e-6, 3001)
    ready = np.where(time >= ready_at, 1.8, 0.0)
    offset_a = np.where(time < offset_a_at - 0.2e-6, sign_a * 10e-6,
                        sign_a * 10e-6 * np.exp(-np.clip(time - (offset_a_at - 0.2e-6), 0, None) / (0.2e-6 / math.log(10))))
    offset_b = np.where(time < offset_b_at, -5e-6, 0.2e-6)
    return time, ready, offset_a, offset_b


def test_wake_set_by_ready():
    time, ready, a, b = wake_record(2.0e-6, 1.2e-6, 1.6e-6)
    wake, last, _ = gbmeasure.wake_time(time, ready, a, b, 0.5e-6, 0.9, 1e-6)
    assert last == "ready"
    assert wake == pytest.approx(1.5e-6, abs=2e-9)


def test_wake_set_by_offset_in_both_orders():
    time, ready, a, b = wake_record(1.0e-6, 1.2e-6, 1.6e-6)
    wake, last, _ = gbmeasure.wake_time(time, ready, a, b, 0.5e-6, 0.9, 1e-6)
    assert last == "offset_b"
    assert wake == pytest.approx(1.1e-6, abs=2e-9)
    time, ready, a, b = wake_record(1.0e-6, 1.8e-6, 1.4e-6)
    wake, last, _ = gbmeasure.wake_time(time, ready, a, b, 0.5e-6, 0.9, 1e-6)
    assert last == "offset_a"
    assert wake == pytest.approx(1.3e-6, abs=5e-9)


def test_wake_handles_negative_offset():
    time, ready, a, b = wake_record(1.0e-6, 1.8e-6, 1.4e-6, sign_a=-1.0)
    wake, last, _ = gbmeasure.wake_time(time, ready, a, b, 0.5e-6, 0.9, 1e-6)
    assert last == "offset_a"
    assert wake == pytest.approx(1.3e-6, abs=5e-9)


def test_wake_rejects_ready_high_at_release():
    time, ready, a, b = wake_record(0.2e-6, 1.2e-6, 1.6e-6)
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.wake_time(time, ready, a, b, 0.5e-6, 0.9, 1e-6)


def test_wake_rejects_offset_unsettled_at_end():
    time, ready, a, b = wake_record(1.0e-6, 1.2e-6, 1.6e-6)
    b[-1] = 3e-6
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.wake_time(time, ready, a, b, 0.5e-6, 0.9, 1e-6)


def test_wake_rejects_ready_that_never_rises():
    time, ready, a, b = wake_record(5.0e-6, 1.2e-6, 1.6e-6)
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.wake_time(time, ready, a, b, 0.5e-6, 0.9, 1e-6)


def test_wake_script_fails_on_garbled_file():
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "wake_time.py"), "wake_garbled.dat", "0.5e-6", "0.9", "1e-6"],
                            env=dict(os.environ, SIGNOFF_DIR=CASES), capture_output=True, text=True)
    assert result.returncode != 0
    assert "wake_us" not in result.stdout


def test_wake_script_known_case(tmp_path):
    time, ready, a, b = wake_record(2.0e-6, 1.2e-6, 1.6e-6)
    with open(tmp_path / "wake.dat", "w") as handle:
        for row in zip(time, ready, time, a, time, b):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "wake_time.py"), "wake.dat", "0.5e-6", "0.9", "1e-6"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figure = [line for line in result.stdout.splitlines() if line.startswith("wake_us")]
    assert float(figure[0].split("=")[1]) == pytest.approx(1.5, abs=0.003)


# start-up

def startup_record(delays):
    time = np.linspace(0, 3e-6, 3001)
    enable = np.where(time >= 0.5e-6, 1.0, 0.0)
    branches = {}
    for name, (tau, final) in delays.items():
        branches[name] = final * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / tau))
    return time, enable, branches


def test_startup_known_exponential():
    # a first-order branch enters 5 % after ln(20) time constants
    time, enable, branches = startup_record({"line": (100e-9, 10e-6)})
    startup, slowest, _ = gbmeasure.startup_time(time, enable, branches, 0.5, 0.05)
    assert slowest == "line"
    assert startup == pytest.approx(100e-9 * math.log(20), abs=2e-9)


def test_startup_picks_slowest_in_both_orders():
    for delays in ({"fast": (50e-9, 10e-6), "slow": (200e-9, 1.9)}, {"slow": (200e-9, 1.9), "fast": (50e-9, 10e-6)}):
        time, enable, branches = startup_record(delays)
        startup, slowest, _ = gbmeasure.startup_time(time, enable, branches, 0.5, 0.05)
        assert slowest == "slow"
        assert startup == pytest.approx(200e-9 * math.log(20), abs=2e-9)


def test_startup_handles_negative_branch():
    time, enable, branches = startup_record({"sink": (100e-9, -10e-6)})
    startup, _, _ = gbmeasure.startup_time(time, enable, branches, 0.5, 0.05)
    assert startup == pytest.approx(100e-9 * math.log(20), abs=2e-9)


def test_startup_rejects_unsettled_record():
    time, enable, branches = startup_record({"line": (2e-6, 10e-6)})
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.startup_time(time, enable, branches, 0.5, 0.05)


def test_startup_rejects_dead_branch():
    time, enable, branches = startup_record({"line": (100e-9, 0.0)})
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.startup_time(time, enable, branches, 0.5, 0.05)


def test_startup_script_fails_on_garbled_file():
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "startup_time.py"), "wake_garbled.dat", "0.5", "0.05", "a", "b"],
                            env=dict(os.environ, SIGNOFF_DIR=CASES), capture_output=True, text=True)
    assert result.returncode != 0
    assert "bias_startup_us" not in result.stdout


# worst case

def test_worst_case_in_both_orders(tmp_path):
    for rows in (["running 2.5", "stopped 1.25"], ["stopped 1.25", "running 2.5"]):
        path = tmp_path / "cases.txt"
        path.write_text("\n".join(rows) + "\n")
        cases = gbmeasure.read_cases(str(path))
        assert gbmeasure.worst_case(cases, "max") == ("running", 2.5)
        assert gbmeasure.worst_case(cases, "min") == ("stopped", 1.25)


def test_worst_case_keeps_sign():
    assert gbmeasure.worst_case({"a": -3.0, "b": 1.0}, "max") == ("b", 1.0)
    assert gbmeasure.worst_case({"a": -3.0, "b": 1.0}, "min") == ("a", -3.0)


def test_worst_case_rejects_bad_input(tmp_path):
    for text in ("", "running\n", "running 1.0\nrunning 2.0\n", "running nan\n", "running 1.0 uA\n"):
        path = tmp_path / "cases.txt"
        path.write_text(text)
        with pytest.raises(gbmeasure.MeasureError):
            gbmeasure.read_cases(str(path))
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.read_cases(str(tmp_path / "absent.txt"))
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.worst_case({"a": 1.0}, "mean")


def test_worst_case_script(tmp_path):
    (tmp_path / "powerdown.txt").write_text("# case current_ua\nrunning 0.75\nstopped 1.5\n")
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "worst_case.py"), "powerdown.txt", "pd_current_ua", "max"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figure = [line for line in result.stdout.splitlines() if line.startswith("pd_current_ua")]
    assert figure == ["pd_current_ua = 1.5"]


def test_worst_case_script_fails_on_garbled_file():
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "worst_case.py"), "accuracy_garbled.txt", "pd_current_ua", "max"],
                            env=dict(os.environ, SIGNOFF_DIR=CASES), capture_output=True, text=True)
    assert result.returncode != 0
    assert "pd_current_ua" not in result.stdout


def test_worst_case_largest_magnitude_in_both_orders():
    for cases in ({"idle1": 0.25, "idle2": -0.75}, {"idle2": -0.75, "idle1": 0.25}):
        assert gbmeasure.worst_case(cases, "maxabs") == ("idle2", -0.75)
    for cases in ({"idle1": -0.25, "idle2": 0.75}, {"idle2": 0.75, "idle1": -0.25}):
        assert gbmeasure.worst_case(cases, "maxabs") == ("idle2", 0.75)


def test_worst_case_script_several_files(tmp_path):
    (tmp_path / "reset.txt").write_text("conversion2 0.125\nconversion3 -0.5\n")
    (tmp_path / "offset.txt").write_text("idle2_a 0.5\nidle2_b -0.25\n")
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "worst_case.py"), "reset.txt", "reset_mv", "maxabs",
                             "offset.txt", "offset_ua", "min"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if not line.startswith("#")]
    assert figures == ["reset_mv = -0.5", "offset_ua = -0.25"]


def test_worst_case_script_prints_nothing_when_one_file_is_missing(tmp_path):
    (tmp_path / "reset.txt").write_text("conversion2 0.125\n")
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "worst_case.py"), "reset.txt", "reset_mv", "maxabs",
                             "absent.txt", "offset_ua", "maxabs"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "reset_mv =" not in result.stdout
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "worst_case.py"), "reset.txt", "reset_mv"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode == 2


# output noise over the integration window

WINDOW = 4 / 12e6
NOISE_FREQUENCY = np.logspace(3, 10, 141)


def test_white_noise_gives_half_the_window():
    # Parseval: a white one-sided density S integrated over T has variance S*T/2
    density = np.full_like(NOISE_FREQUENCY, 25e-12)
    charge = gbmeasure.window_charge_noise(NOISE_FREQUENCY, density, WINDOW)
    assert charge == pytest.approx(25e-12 * math.sqrt(WINDOW / 2), rel=0.01)


def test_noise_scales_with_density_and_window():
    density = np.full_like(NOISE_FREQUENCY, 10e-12)
    base = gbmeasure.window_charge_noise(NOISE_FREQUENCY, density, WINDOW)
    assert gbmeasure.window_charge_noise(NOISE_FREQUENCY, 2 * density, WINDOW) == pytest.approx(2 * base, rel=1e-6)
    assert gbmeasure.window_charge_noise(NOISE_FREQUENCY, density, 2 * WINDOW) == pytest.approx(
        math.sqrt(2) * base, rel=0.01)


def test_flicker_noise_adds_its_low_band():
    # below 1/T the weight is T^2, so S1*f1/f from 1 kHz to 10 kHz adds S1*f1*T^2*ln(10)
    density = np.where(NOISE_FREQUENCY < 10e3, 1e-9 * np.sqrt(1e3 / NOISE_FREQUENCY), 1e-15)
    charge = gbmeasure.window_charge_noise(NOISE_FREQUENCY, density, WINDOW)
    expected = math.sqrt(1e-18 * 1e3 * WINDOW ** 2 * math.log(10))
    assert charge == pytest.approx(expected, rel=0.03)


SPACING = 8 / 12e6


def test_difference_of_white_noise_doubles_the_variance():
    # two windows that do not overlap see independent white noise
    density = np.full_like(NOISE_FREQUENCY, 25e-12)
    single = gbmeasure.window_charge_noise(NOISE_FREQUENCY, density, WINDOW)
    difference = gbmeasure.window_charge_noise(NOISE_FREQUENCY, density, WINDOW, spacing=SPACING)
    assert difference == pytest.approx(math.sqrt(2) * single, rel=0.01)
    assert difference == pytest.approx(25e-12 * math.sqrt(WINDOW), rel=0.01)


def test_difference_removes_flicker_noise():
    # S1*f1/f from 1 to 10 kHz: below 1/spacing the weight is T^2 * 4 pi^2 f^2 spacing^2,
    # so the band gives S1*f1*T^2*2 pi^2*spacing^2*(f2^2 - f1^2)
    density = np.where(NOISE_FREQUENCY < 10e3, 1e-9 * np.sqrt(1e3 / NOISE_FREQUENCY), 1e-18)
    single = gbmeasure.window_charge_noise(NOISE_FREQUENCY, density, WINDOW)
    difference = gbmeasure.window_charge_noise(NOISE_FREQUENCY, density, WINDOW, spacing=SPACING)
    expected = math.sqrt(1e-18 * 1e3 * WINDOW ** 2 * 2 * math.pi ** 2 * SPACING ** 2 * (10e3 ** 2 - 1e3 ** 2))
    assert difference == pytest.approx(expected, rel=0.05)
    assert difference < 0.01 * single


def test_difference_grows_with_spacing():
    density = np.where(NOISE_FREQUENCY < 10e3, 1e-9 * np.sqrt(1e3 / NOISE_FREQUENCY), 1e-18)
    near = gbmeasure.window_charge_noise(NOISE_FREQUENCY, density, WINDOW, spacing=SPACING)
    far = gbmeasure.window_charge_noise(NOISE_FREQUENCY, density, WINDOW, spacing=2 * SPACING)
    assert far == pytest.approx(2 * near, rel=0.05)


@pytest.mark.parametrize("spacing", [WINDOW, 0.5 * WINDOW, -SPACING])
def test_overlapping_conversions_fail(spacing):
    density = np.full_like(NOISE_FREQUENCY, 25e-12)
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.window_charge_noise(NOISE_FREQUENCY, density, WINDOW, spacing=spacing)


@pytest.mark.parametrize("frequency, density", [
    (np.array([1e3, 1e4]), np.array([1e-12])),
    (np.array([1e4, 1e3]), np.array([1e-12, 1e-12])),
    (np.array([1e3, 1e4]), np.array([1e-12, -1e-12])),
    (np.array([1e3, 1e4]), np.array([1e-12, np.nan])),
])
def test_bad_noise_input_fails(frequency, density):
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.window_charge_noise(frequency, density, WINDOW)


def write_noise_run(folder, levels, currents):
    # levels: one white density a point, in the points table's order
    with open(os.path.join(folder, "noise_points.txt"), "w") as handle:
        handle.write("# amplitude_vpp index vd_v iout_a\n")
        for index, ((amplitude, level), current) in enumerate(zip(levels, currents)):
            handle.write(f"{amplitude} {index} 0.0 {current}\n")
            with open(os.path.join(folder, f"noise{index}"), "w") as spectrum:
                for f in NOISE_FREQUENCY:
                    spectrum.write(f" {f:.9e} {level:.9e}\n")


def run_noise_window(folder, *extra):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "noise_window.py"), "noise_points.txt", *extra],
                          capture_output=True, text=True, env=env)


def noise_figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()
            if "=" in line and not line.startswith("#")}


@pytest.mark.parametrize("order", [1, -1])
def test_noise_window_averages_powers_against_the_largest_amplitude(tmp_path, order):
    # 2 Vpp: points at 30 and 40 pA/rtHz average to 35.36 as powers, 100 uA mean output;
    # 0.25 Vpp: 10 pA/rtHz at 20 uA. Both amplitudes are in % of the 2 Vpp charge.
    rows = [((2.0, 30e-12), 90e-6), ((2.0, 40e-12), 110e-6), ((0.25, 10e-12), 20e-6), ((0.25, 10e-12), 20e-6)]
    rows = rows[::order]
    write_noise_run(tmp_path, [row[0] for row in rows], [row[1] for row in rows])
    result = run_noise_window(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = noise_figures(result.stdout)
    full_scale = 100e-6 * WINDOW
    large = math.sqrt((30e-12 ** 2 + 40e-12 ** 2) / 2) * math.sqrt(WINDOW / 2)
    small = 10e-12 * math.sqrt(WINDOW / 2)
    assert figures["noise_rms_pct_2vpp"] == pytest.approx(100 * large / full_scale, rel=0.01)
    assert figures["noise_rms_pct_0p25vpp"] == pytest.approx(100 * small / full_scale, rel=0.01)


def write_held(folder, rows):
    with open(os.path.join(folder, "cal_noise.txt"), "w") as handle:
        handle.write("# loop rms_a\n")
        for row in rows:
            handle.write(" ".join(str(value) for value in row) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_noise_window_adds_held_noise_to_both_figures(tmp_path, order):
    # white 30 pA/rtHz at 100 uA, loops holding 2 and 1 nA rms: the held charge is
    # T * sqrt((4 + 1) / 4) nA in one conversion and twice its variance in the difference
    write_noise_run(tmp_path, [(2.0, 30e-12), (2.0, 30e-12)], [100e-6, 100e-6])
    write_held(tmp_path, [(1, 2e-9), (2, 1e-9)][::order])
    result = run_noise_window(tmp_path, "--held", "cal_noise.txt")
    assert result.returncode == 0, result.stderr
    figures = noise_figures(result.stdout)
    full_scale = 100e-6 * WINDOW
    window = 30e-12 ** 2 * WINDOW / 2
    held = WINDOW ** 2 * 5e-18 / 4
    assert figures["noise_rms_pct_2vpp"] == pytest.approx(100 * math.sqrt(window + held) / full_scale, rel=0.01)
    assert figures["noise_diff_rms_pct_2vpp"] == pytest.approx(
        100 * math.sqrt(2 * window + 2 * held) / full_scale, rel=0.01)


def test_noise_window_difference_without_held_noise(tmp_path):
    write_noise_run(tmp_path, [(2.0, 30e-12), (2.0, 30e-12)], [100e-6, 100e-6])
    result = run_noise_window(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = noise_figures(result.stdout)
    assert figures["noise_diff_rms_pct_2vpp"] == pytest.approx(math.sqrt(2) * figures["noise_rms_pct_2vpp"], rel=0.01)


@pytest.mark.parametrize("rows", [None, [(1, 2e-9)], [(1, 2e-9), (1, 1e-9)], [(1, 2e-9), (2, float("nan"))],
                                  [(1, 2e-9), (2, -1e-9)]])
def test_noise_window_bad_held_table_fails(tmp_path, rows):
    write_noise_run(tmp_path, [(2.0, 30e-12), (2.0, 30e-12)], [100e-6, 100e-6])
    if rows is not None:
        write_held(tmp_path, rows)
    result = run_noise_window(tmp_path, "--held", "cal_noise.txt")
    assert result.returncode != 0
    assert "noise_rms_pct" not in result.stdout


def test_noise_window_missing_spectrum_fails(tmp_path):
    write_noise_run(tmp_path, [(2.0, 30e-12), (0.25, 10e-12)], [100e-6, 20e-6])
    os.remove(os.path.join(tmp_path, "noise1"))
    result = run_noise_window(tmp_path)
    assert result.returncode != 0
    assert "noise1" in result.stderr


def test_noise_window_garbled_spectrum_fails(tmp_path):
    write_noise_run(tmp_path, [(2.0, 30e-12), (0.25, 10e-12)], [100e-6, 20e-6])
    with open(os.path.join(tmp_path, "noise0"), "a") as handle:
        handle.write("1e11 nan-ish\n")
    result = run_noise_window(tmp_path)
    assert result.returncode != 0
