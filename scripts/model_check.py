#!/usr/bin/env python3
"""Model check: the detector model's full scale in both modes against transistor runs."""

import os
import sys

import gbmeasure
import gbmodel
from gbmodel import MeasureError

# the accuracy bench's amplitudes, at four periods
AMPLITUDES_VPP = tuple(0.25 * k for k in range(1, 9))


def main():
    try:
        corner, params, params_path = gbmodel.corner_params()

        # the integrate-mode amplitudes at four periods, then one peak conversion at one period
        conversions = [(4, vpp, 0) for vpp in AMPLITUDES_VPP] + [(1, gbmodel.FULL_SCALE_VPP, 1)]
        changes = gbmodel.run_model(corner.folder, params_path, conversions)
        model_peak = changes.pop()
        model_fullscale = changes[AMPLITUDES_VPP.index(gbmodel.FULL_SCALE_VPP)]
        accuracy, residuals, *_ = gbmeasure.accuracy(AMPLITUDES_VPP, changes)

        out = corner.run("benches/model/analog_path.sp")
        transistor_fullscale = gbmodel.figures(out, ("transistor_fullscale_v",))["transistor_fullscale_v"]
        if transistor_fullscale <= 0:
            raise MeasureError("the transistor run gave no full scale")

        out = corner.run("benches/model/peak_path.sp")
        transistor_peak = gbmodel.figures(out, ("transistor_peak_fullscale_v",))["transistor_peak_fullscale_v"]
        if transistor_peak <= 0:
            raise MeasureError("the transistor run gave no peak-mode full scale")
    except (MeasureError, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1

    record = os.path.join(corner.folder, "model_linearity.txt")
    with open(record, "w") as handle:
        handle.write(f"# gopburst detector model at four periods, parameters from block runs at {corner.name}\n")
        handle.write("# vpp vout_change_v residual_of_fullscale\n")
        for vpp, change, residual in zip(AMPLITUDES_VPP, changes, residuals):
            handle.write(f"{vpp:.3f} {change:.7f} {residual:.7f}\n")

    for name in gbmodel.PARAM_NAMES:
        print(f"# {name} = {params[name]:.6g}")
    print("# model residuals at four periods, % of full scale: " + " ".join(f"{100 * value:.4f}" for value in residuals))
    print(f"# model accuracy at four periods and eight amplitudes: {accuracy:.4f} %")
    error_pct = 100 * (model_fullscale / transistor_fullscale - 1)
    print(f"close_departure_mv = {params['close_departure_v'] * 1e3:.4f}")
    print(f"model_fullscale_v = {model_fullscale:.5f}")
    print(f"transistor_fullscale_v = {transistor_fullscale:.5f}")
    print(f"fullscale_error_pct = {error_pct:.3f}")
    print(f"model_peak_fullscale_v = {model_peak:.5f}")
    print(f"transistor_peak_fullscale_v = {transistor_peak:.5f}")
    print(f"peak_fullscale_error_pct = {100 * (model_peak / transistor_peak - 1):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
