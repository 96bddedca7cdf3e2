"""Tests of the worst accuracy over several tables."""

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
import worst_accuracy  # noqa: E402

AMPLITUDES = 0.25 * np.arange(1, 9)


def write_table(path, outputs, amplitudes=AMPLITUDES):
    with open(path, "w") as handle:
        handle.write("# amplitude_vpp vout_change_v\n")
        for amplitude, output in zip(amplitudes, outputs):
            handle.write(f"{amplitude} {output:.9f}\n")
    return str(path)


def bump(size):
    # a line of 0.5 V/Vpp with one point raised by size times full scale
    outputs = 0.5 * AMPLITUDES + 0.14
    outputs[3] += size * outputs[-1]
    return outputs


def run_script(folder, *names):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "worst_accuracy.py"), *names],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def figure(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("accuracy_pct")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def spread(size):
    # A lone bump d on the fourth of eight even points leaves a residual of
    # 73/84 d there and -14/84 d at the first point, a spread of 29/28 d.
    return 100 * size * 29 / 28


def test_known_bump(tmp_path):
    path = write_table(tmp_path / "bump.txt", bump(0.004))
    worst, results = worst_accuracy.worst_accuracy([path])
    assert worst["accuracy"] == pytest.approx(spread(0.004), rel=1e-3)


def test_worst_in_both_orders(tmp_path):
    small = write_table(tmp_path / "small.txt", bump(0.002))
    large = write_table(tmp_path / "large.txt", bump(0.004))
    for paths in ([small, large], [large, small]):
        worst, results = worst_accuracy.worst_accuracy(paths)
        assert worst["path"] == large
        assert worst["accuracy"] == pytest.approx(spread(0.004), rel=1e-3)
        assert sorted(result["accuracy"] for result in results) == pytest.approx([spread(0.002), spread(0.004)], rel=1e-3)


def test_falling_output_is_refused(tmp_path):
    path = write_table(tmp_path / "falling.txt", 1.0 - 0.4 * AMPLITUDES)
    with pytest.raises(gbmeasure.MeasureError):
        worst_accuracy.worst_accuracy([path])


def test_short_table_is_refused(tmp_path):
    full = write_table(tmp_path / "full.txt", bump(0.002))
    short = write_table(tmp_path / "short.txt", bump(0.002)[:5], AMPLITUDES[:5])
    for paths in ([full, short], [short, full]):
        with pytest.raises(gbmeasure.MeasureError):
            worst_accuracy.worst_accuracy(paths)


def test_script_prints_worst(tmp_path):
    write_table(tmp_path / "four.txt", bump(0.004))
    write_table(tmp_path / "eight.txt", bump(0.002))
    for names in (("four.txt", "eight.txt"), ("eight.txt", "four.txt")):
        result = run_script(tmp_path, *names)
        assert result.returncode == 0
        assert figure(result.stdout) == pytest.approx(spread(0.004), rel=1e-3)


def test_script_fails_on_missing_table(tmp_path):
    write_table(tmp_path / "four.txt", bump(0.004))
    result = run_script(tmp_path, "four.txt", "eight.txt")
    assert result.returncode != 0
    assert "accuracy_pct" not in result.stdout


def test_script_fails_on_garbled_table(tmp_path):
    write_table(tmp_path / "four.txt", bump(0.004))
    with open(tmp_path / "eight.txt", "w") as handle:
        handle.write("0.25 0.2\nmeasure failed at 0.5 Vpp\n0.75 0.5\n")
    result = run_script(tmp_path, "four.txt", "eight.txt")
    assert result.returncode != 0
    assert "accuracy_pct" not in result.stdout
    result = run_script(CASES, "accuracy_garbled.txt")
    assert result.returncode != 0


def test_script_needs_a_table():
    result = run_script(HERE)
    assert result.returncode != 0
    assert "accuracy_pct" not in result.stdout
