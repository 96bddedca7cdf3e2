"""Tests of the area estimate."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import area_estimate  # noqa: E402

CASES = os.path.join(HERE, "cases", "area_spice")


def test_known_areas():
    totals = area_estimate.flatten(area_estimate.read_subckts(CASES), "top")
    assert totals["leaf"] == [pytest.approx(12.0), pytest.approx(200.0)]
    assert totals["drawn"] == [pytest.approx(1.0), pytest.approx(0.0)]
    factor, low, high, device, mim, parts, total = area_estimate.estimate(totals, {"drawn": 5.0}, 100.0)
    assert factor == pytest.approx(5.0)
    assert parts == {"drawn": 5.0, "devices": pytest.approx(60.0), "mim": pytest.approx(240.0), "sequencer": 100.0}
    assert total == pytest.approx((5 + 60 + 240 + 100) * 1.3)


def test_factor_is_the_mean_in_both_orders():
    totals = {"one": [1.0, 0.0], "two": [2.0, 0.0], "other": [10.0, 0.0]}
    for drawn in ({"one": 4.0, "two": 12.0}, {"two": 12.0, "one": 4.0}):
        factor, low, high, *_ = area_estimate.estimate(totals, drawn, 0.0)
        assert (factor, low, high) == (pytest.approx(5.0), pytest.approx(4.0), pytest.approx(6.0))


def test_unknown_drawn_cell_fails():
    totals = area_estimate.flatten(area_estimate.read_subckts(CASES), "top")
    with pytest.raises(area_estimate.AreaError):
        area_estimate.estimate(totals, {"nocell": 5.0}, 0.0)


def test_missing_top_fails():
    with pytest.raises(area_estimate.AreaError):
        area_estimate.flatten(area_estimate.read_subckts(CASES), "notop")


def test_garbled_size_fails(tmp_path):
    (tmp_path / "bad.spice").write_text(".subckt bad a\nxm a a a a sky130_fd_pr__nfet_g5v0d10v5 w=two l=1\n.ends bad\n")
    with pytest.raises(area_estimate.AreaError):
        area_estimate.read_subckts(str(tmp_path))


def test_command_line_refuses_garbled_area(capsys):
    assert area_estimate.main(["--spice", CASES, "--top", "top", "--drawn", "drawn=five", "--sequencer", "0"]) == 1
