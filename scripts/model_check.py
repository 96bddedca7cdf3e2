#!/usr/bin/env python3
"""Model check: the detector model's full scale against a transistor run."""

import sys

import gbmodel
from gbmodel import MeasureError


def main():
    try:
        corner, params, params_path = gbmodel.corner_params()

        (model_fullscale,) = gbmodel.run_model(corner.folder, params_path, [(4, gbmodel.FULL_SCALE_VPP)])

        out = corner.run("benches/model/analog_path.sp")
        transistor_fullscale = gbmodel.figures(out, ("transistor_fullscale_v",))["transistor_fullscale_v"]
        if transistor_fullscale <= 0:
            raise MeasureError("the transistor run gave no full scale")
    except (MeasureError, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1

    for name in gbmodel.PARAM_NAMES:
        print(f"# {name} = {params[name]:.6g}")
    error_pct = 100 * (model_fullscale / transistor_fullscale - 1)
    print(f"model_fullscale_v = {model_fullscale:.5f}")
    print(f"transistor_fullscale_v = {transistor_fullscale:.5f}")
    print(f"fullscale_error_pct = {error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
