"""Tests of the bias-alone start-up measurement."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
sys.path.insert(0, SCRIPTS)

import gbmeasure  # noqa: E402

SHARES = ["supply", "iref", "rsh", "rl"] + ["ib%d" % k for k in range(1, 12)]
LEVELS = ["vb1", "vrefx", "vlift"]
START = 0.5e-6


def settling(time, tau, final):
    return final * (1 - np.exp(-np.clip(time - START, 0, None) / tau))


def record(shares, levels):
    time = np.linspace(0, 4e-6, 4001)
    enable = np.where(time >= START, 1.8, 0.0)
    return (time, enable, {name: settling(time, tau, final) for name, (tau, final) in shares.items()},
            {name: settling(time, tau, final) for name, (tau, final) in levels.items()})


def measure(shares, levels):
    time, enable, share_signals, level_signals = record(shares, levels)
    return gbmeasure.bias_settling(time, enable, share_signals, level_signals, 0.5, 0.02, 0.005)


# known answers

def test_current_enters_two_percent_after_ln50_time_constants():
    startup, last, _, _ = measure({"ib1": (100e-9, 10e-6)}, {})
    assert last == "ib1"
    assert startup == pytest.approx(100e-9 * math.log(50), abs=2e-9)


def test_level_enters_five_millivolts_by_its_own_band():
    # 2 V settles within 5 mV after ln(400) time constants, not after ln(50)
    startup, last, _, _ = measure({}, {"vb1": (100e-9, 2.0)})
    assert last == "vb1"
    assert startup == pytest.approx(100e-9 * math.log(400), abs=2e-9)


def test_band_is_absolute_for_levels():
    # halving the level halves the band's share: ln(200) against ln(400)
    small, _, _, _ = measure({}, {"vlift": (100e-9, 1.0)})
    large, _, _, _ = measure({}, {"vlift": (100e-9, 2.0)})
    assert large - small == pytest.approx(100e-9 * math.log(2), abs=2e-9)


def test_time_counts_from_the_enable_edge():
    time, enable, shares, levels = record({"ib2": (100e-9, 10e-6)}, {})
    early = gbmeasure.bias_settling(time, enable, shares, levels, 0.5, 0.02, 0.005)[0]
    late_enable = np.where(time >= START - 0.2e-6, 1.8, 0.0)
    late = gbmeasure.bias_settling(time, late_enable, shares, levels, 0.5, 0.02, 0.005)[0]
    assert late - early == pytest.approx(0.2e-6, abs=2e-9)


def test_negative_current_settles_like_a_positive_one():
    startup, _, _, _ = measure({"supply": (100e-9, -200e-6)}, {})
    assert startup == pytest.approx(100e-9 * math.log(50), abs=2e-9)


def test_overshoot_counts_until_it_is_back_in_band():
    time, enable, shares, levels = record({}, {"vb1": (50e-9, 2.0)})
    bump = 0.2 * np.exp(-np.clip(time - START - 0.3e-6, 0, None) / 50e-9) * (time >= START + 0.3e-6)
    levels["vb1"] = levels["vb1"] + bump
    startup, _, _, _ = gbmeasure.bias_settling(time, enable, shares, levels, 0.5, 0.02, 0.005)
    assert startup == pytest.approx(0.3e-6 + 50e-9 * math.log(40), abs=2e-9)


# the last signal

def test_picks_the_slowest_in_both_orders():
    for shares, levels in (({"ib1": (50e-9, 10e-6)}, {"vrefx": (150e-9, 1.2)}),
                           ({"ib1": (150e-9, 10e-6)}, {"vrefx": (50e-9, 1.2)})):
        startup, last, settled, _ = measure(shares, levels)
        slow = max(settled, key=settled.get)
        assert last == slow
        assert startup == settled[slow]
    assert measure({"ib1": (50e-9, 10e-6)}, {"vrefx": (150e-9, 1.2)})[1] == "vrefx"
    assert measure({"ib1": (150e-9, 10e-6)}, {"vrefx": (50e-9, 1.2)})[1] == "ib1"


def test_unequal_currents_in_both_orders():
    first = measure({"ib1": (80e-9, 10e-6), "ib2": (120e-9, 10e-6)}, {})
    second = measure({"ib2": (120e-9, 10e-6), "ib1": (80e-9, 10e-6)}, {})
    assert first[1] == second[1] == "ib2"
    assert first[0] == pytest.approx(second[0]) == pytest.approx(120e-9 * math.log(50), abs=2e-9)


# bad records

def test_slow_line_counts_as_unsettled_lower_bound():
    # 2 us time constant: still 4.6 % off at the start of the last tenth
    startup, last, _, unsettled = measure({"ib1": (2e-6, 10e-6), "ib2": (100e-9, 10e-6)}, {})
    assert last == "ib1" and unsettled == ["ib1"]
    assert startup == pytest.approx(0.9 * 4e-6 - START, abs=5e-9)


def test_oscillating_level_counts_as_unsettled():
    time, enable, shares, levels = record({"ib1": (100e-9, 10e-6)}, {"vb1": (100e-9, 2.0)})
    levels["vb1"] = levels["vb1"] + 0.3 * np.sin(2 * np.pi * time / 0.5e-6) * (time > START)
    startup, last, _, unsettled = gbmeasure.bias_settling(time, enable, shares, levels, 0.5, 0.02, 0.005)
    assert last == "vb1" and unsettled == ["vb1"]
    assert startup > 1e-6


def test_unsure_line_beside_an_unsettled_one_is_a_lower_bound_too():
    startup, _, _, unsettled = measure({"ib1": (1e-6, 10e-6), "ib2": (2e-6, 10e-6)}, {})
    assert sorted(unsettled) == ["ib1", "ib2"]
    assert startup == pytest.approx(0.9 * 4e-6 - START, abs=5e-9)


def test_rejects_record_too_short_to_judge():
    # 1 us time constant: 1.5 % off over the last tenth, inside 2 % but not 0.4 %, so the final value is unsure
    with pytest.raises(gbmeasure.MeasureError):
        measure({"ib1": (1e-6, 10e-6)}, {})


def test_rejects_dead_branch():
    with pytest.raises(gbmeasure.MeasureError):
        measure({"ib1": (100e-9, 0.0)}, {})


def test_rejects_enable_that_never_rises():
    time, _, shares, levels = record({"ib1": (100e-9, 10e-6)}, {})
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.bias_settling(time, np.zeros_like(time), shares, levels, 0.5, 0.02, 0.005)


def test_rejects_short_signal():
    time, enable, shares, levels = record({"ib1": (100e-9, 10e-6)}, {})
    shares["ib1"] = shares["ib1"][:-5]
    with pytest.raises(gbmeasure.MeasureError):
        gbmeasure.bias_settling(time, enable, shares, levels, 0.5, 0.02, 0.005)


# the script

def write_record(path, columns):
    time = columns[0]
    with open(path, "w") as handle:
        for k in range(len(time)):
            handle.write(" ".join(" %.9e %.9e" % (time[k], column[k]) for column in columns[1:]) + "\n")


def full_record(slow=None):
    time = np.linspace(0, 3e-6, 1501)
    columns = [time, np.where(time >= START, 1.8, 0.0)]
    for name in SHARES + LEVELS:
        tau = 200e-9 if name == slow else 50e-9
        columns.append(settling(time, tau, 1.0 if name in LEVELS else 10e-6))
    return columns


def run_script(folder, name="bias.dat"):
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "bias_settling.py"), name],
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figure(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("bias_startup_us")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_script_names_the_slow_line(tmp_path):
    write_record(tmp_path / "bias.dat", full_record(slow="vrefx"))
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "last to settle vrefx" in result.stdout
    assert figure(result) == pytest.approx(0.2 * math.log(200), abs=0.005)


def test_script_prints_lower_bound_for_oscillation(tmp_path):
    columns = full_record()
    time = columns[0]
    columns[1 + 1 + SHARES.index("ib3")] = columns[1 + 1 + SHARES.index("ib3")] * (1 + 0.1 * np.sin(2e7 * time))
    write_record(tmp_path / "bias.dat", columns)
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "ib3 last" in result.stdout and "lower bound" in result.stdout
    assert figure(result) == pytest.approx(0.9 * 3 - 0.5, abs=0.005)


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "bias_startup_us" not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    write_record(tmp_path / "bias.dat", full_record())
    with open(tmp_path / "bias.dat", "a") as handle:
        handle.write("1e-6 nan garbage\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "bias_startup_us" not in result.stdout


def test_script_fails_on_missing_column(tmp_path):
    write_record(tmp_path / "bias.dat", full_record()[:-1])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "bias_startup_us" not in result.stdout
