#!/usr/bin/env python3
"""Area estimate of the macro from its netlists and the drawn cells' areas."""

import argparse
import os
import re
import sys

DEVICE_FACTOR_NOTE = "drawn area over device area of the drawn cells"
MIM_FACTOR = 1.2
ROUTING_SHARE = 0.3


class AreaError(Exception):
    pass


def read_subckts(folder):
    """Devices and instances of every subcircuit in the folder's .spice files."""
    subckts = {}
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".spice"):
            continue
        current = None
        with open(os.path.join(folder, name)) as handle:
            for number, line in enumerate(handle, 1):
                text = line.split("$")[0].strip()
                words = text.split()
                if not words or text.startswith("*"):
                    continue
                if words[0].lower() == ".subckt":
                    current = subckts.setdefault(words[1], {"device": 0.0, "mim": 0.0, "instances": []})
                elif words[0].lower() == ".ends":
                    current = None
                elif current is not None and words[0][0].lower() == "x":
                    model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130_fd_pr__")), None)
                    if model is None:
                        current["instances"].append([word for word in words[1:] if "=" not in word][-1])
                        continue
                    sizes = dict(re.findall(r"\b(w|l)=([^\s]+)", text))
                    try:
                        area = float(sizes["w"]) * float(sizes["l"])
                    except (KeyError, ValueError):
                        raise AreaError(f"{name}:{number}: device without a numeric w and l: {text[:60]!r}")
                    if "cap_mim" in model:
                        current["mim"] += area
                    elif "fet" in model or "res_" in model:
                        current["device"] += area
    return subckts


def flatten(subckts, top):
    """Device and MIM area under top, per leaf subcircuit, counting every instance."""
    if top not in subckts:
        raise AreaError(f"no subcircuit {top}")
    totals = {}

    def walk(name, depth):
        if depth > 20:
            raise AreaError(f"hierarchy under {top} too deep")
        if name not in subckts:
            raise AreaError(f"subcircuit {name} is instantiated but not defined")
        cell = subckts[name]
        entry = totals.setdefault(name, [0.0, 0.0])
        entry[0] += cell["device"]
        entry[1] += cell["mim"]
        for child in cell["instances"]:
            walk(child, depth + 1)

    walk(top, 0)
    return totals


def estimate(totals, drawn, sequencer):
    """Drawn cells at their measured area, other devices scaled by the drawn cells'
    own ratio of area to device area, MIM by MIM_FACTOR, then the routing share."""
    missing = [name for name in drawn if name not in totals]
    if missing:
        raise AreaError(f"drawn cells not in the hierarchy: {', '.join(missing)}")
    ratios = []
    for name, area in drawn.items():
        device = totals[name][0] + totals[name][1]
        if device <= 0 or area <= 0:
            raise AreaError(f"{name}: no device area or no drawn area")
        ratios.append(area / device)
    factor = sum(ratios) / len(ratios)
    device = sum(value[0] for name, value in totals.items() if name not in drawn)
    mim = sum(value[1] for name, value in totals.items() if name not in drawn)
    parts = {
        "drawn": sum(drawn.values()),
        "devices": device * factor,
        "mim": mim * MIM_FACTOR,
        "sequencer": sequencer,
    }
    total = sum(parts.values()) * (1 + ROUTING_SHARE)
    return factor, min(ratios), max(ratios), device, mim, parts, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", default="spice", help="folder of the netlists")
    parser.add_argument("--top", default="gb_analog")
    parser.add_argument("--drawn", nargs="+", required=True, help="CELL=AREA_UM2 of each drawn cell")
    parser.add_argument("--sequencer", type=float, required=True, help="die area of the routed sequencer, um2")
    args = parser.parse_args(argv)
    try:
        drawn = {}
        for item in args.drawn:
            name, _, value = item.partition("=")
            try:
                drawn[name] = float(value)
            except ValueError:
                raise AreaError(f"not CELL=AREA: {item!r}")
        totals = flatten(read_subckts(args.spice), args.top)
        factor, low, high, device, mim, parts, total = estimate(totals, drawn, args.sequencer)
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"area: {DEVICE_FACTOR_NOTE}: {factor:.2f} (from {low:.2f} to {high:.2f})")
    print(f"area: other blocks, W*L of transistors and resistors {device:.0f} um2, MIM {mim:.0f} um2")
    for name, value in parts.items():
        print(f"area_{name}_um2 = {value:.0f}")
    print(f"area_macro_mm2 = {total / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
