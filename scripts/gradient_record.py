#!/usr/bin/env python3
"""Threshold gradient record of the calibration loops on the drawn transconductor."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "records", "gradient")
SLOPE = 1e-3 / 100.0     # volts of threshold per um
CELLS = {"gb_cal_loop": "signoff/gopburst_cal.toml", "gb_ota": "signoff/gopburst_ota.toml"}
FIGURE = re.compile(r"^(residual_[ab]?_?ua) = (\S+)", re.M)


def drawn_fingers():
    """Fingers of each cell as its layout script places them, in um about the cell's centre."""
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    import klayout.db as db
    import gb_devices

    captured = {}
    original = gb_devices.centroids

    def capture(fingers, pairs):
        captured["fingers"] = fingers
        return original(fingers, pairs)

    gb_devices.centroids = capture
    result = {}
    for name in CELLS:
        module = __import__(name)
        layout = db.Layout()
        layout.dbu = 0.001
        cell = getattr(module, name)(layout)
        box = cell.dbbox()
        cx, cy = box.center().x, box.center().y
        result[name] = [dict(f, x=f["x"] / 1000 - cx, y=f["y"] / 1000 - cy) for f in captured.pop("fingers")]
        print("gradient_record: %s has %d drawn fingers, %.1f x %.1f um" % (name, len(result[name]),
                                                                               box.width(), box.height()))
    gb_devices.centroids = original
    return result


def extract(name):
    print("gradient_record: extracting %s" % name)
    subprocess.run(["signoff", "extract", CELLS[name], name], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    with open(os.path.join(ROOT, "build", "extracted", name + ".spice")) as f:
        return f.read()


def with_gradient(netlist, fingers, gx, gy, shifted=None):
    """Put a gate source on each MOS for a threshold shift of gx, gy volts per um at its drawn centroid.

    Fingers with the same gate, the same two strips and the same size form one
    device, and every extracted device that they explain gets their centroid.
    shifted, a (gate, net, volts) triple, adds a fixed shift to those fingers
    alone, for the sensitivity of the residual.
    """
    groups = {}
    for f in fingers:
        key = (f["gate"], frozenset(f["nets"]), round(f["w"]), round(f["l"]))
        groups.setdefault(key, []).append(f)
    lines, placed, unplaced = [], 0, 0
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "fet_" not in line:
            lines.append(line)
            continue
        name, drain, gate, source = fields[:4]
        size = dict(p.split("=") for p in fields[6:] if "=" in p)
        key = (gate, frozenset((drain, source)), round(float(size["w"]) * 1000), round(float(size["l"]) * 1000))
        group = groups.get(key)
        if group is None:
            unplaced += 1
            lines.append(line)
            continue
        placed += 1
        total = sum(f["w"] for f in group)
        x = sum(f["w"] * f["x"] for f in group) / total
        y = sum(f["w"] * f["y"] for f in group) / total
        shift = gx * x + gy * y
        if shifted and gate == shifted[0] and shifted[1] in (drain, source):
            shift += shifted[2]
        # A higher threshold magnitude takes gate drive away: down for nMOS, up for pMOS.
        offset = -shift if "nfet" in fields[5] else shift
        fields[2] = gate + "_" + name
        lines.append(" ".join(fields))
        lines.append("vgr_%s %s_%s %s dc %.6e" % (name, gate, name, gate, offset))
    return "\n".join(lines) + "\n", placed, unplaced


def base_run():
    print("gradient_record: base run of cal_residual at tt")
    folder = os.path.join(OUT, "base")
    subprocess.run(["signoff", "sim", "signoff/gopburst_cal.toml", "cal_residual", "--corner", "tt", "--out", folder],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    run = os.path.join(folder, "spec", "cal_residual", "tt")
    with open(os.path.join(run, "run.sp")) as f:
        return f.read()


def simulate(label, deck, netlists):
    folder = os.path.join(OUT, label)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as f:
        f.write(netlists["gb_cal_loop"])
    # Swap the transconductor's schematic for its extraction.
    ota = re.sub(r"^\.subckt gb_ota .*?^\.ends gb_ota\s*$", lambda m: netlists["gb_ota"], deck, flags=re.M | re.S)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(ota)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(done.stdout + done.stderr)
    figures = {k: float(v) for k, v in FIGURE.findall(done.stdout)}
    if done.returncode != 0 or "residual_ua" not in figures:
        sys.exit("gradient_record: %s failed, see %s" % (label, os.path.join(folder, "run.log")))
    print("gradient_record: %-22s A %+.5f uA  B %+.5f uA" % (label, figures["residual_a_ua"], figures["residual_b_ua"]))
    return figures


def main():
    os.makedirs(OUT, exist_ok=True)
    fingers = drawn_fingers()
    extracted = {name: extract(name) for name in CELLS}
    deck = base_run()

    # Run without a gradient, then with one in x and one in y, each in the loop alone and in both cells
    cases = [("flat", {}, 0, 0, None), ("loop_x", {"gb_cal_loop"}, SLOPE, 0, None),
             ("loop_y", {"gb_cal_loop"}, 0, SLOPE, None), ("both_x", set(CELLS), SLOPE, 0, None),
             ("both_y", set(CELLS), 0, SLOPE, None), ("ma_plus_1mv", set(), 0, 0, ("x", "da", 1e-3))]
    results = {}
    for label, graded, gx, gy, shifted in cases:
        netlists = {}
        for name in CELLS:
            g = (gx, gy) if name in graded else (0, 0)
            shift = shifted if name == "gb_cal_loop" else None
            netlists[name], placed, unplaced = with_gradient(extracted[name], fingers[name], g[0], g[1], shift)
            if label == "flat":
                print("gradient_record: %s: %d MOS placed by drawn position, %d left at the centre"
                      % (name, placed, unplaced))
        results[label] = simulate(label, deck, netlists)

    # Write the record
    flat = results["flat"]
    with open(os.path.join(OUT, "gradient.txt"), "w") as f:
        f.write("# case residual_a_ua residual_b_ua change_a_ua change_b_ua\n")
        for label, figures in results.items():
            da = figures["residual_a_ua"] - flat["residual_a_ua"]
            db_ = figures["residual_b_ua"] - flat["residual_b_ua"]
            f.write("%s %.6f %.6f %+.6f %+.6f\n" % (label, figures["residual_a_ua"], figures["residual_b_ua"], da, db_))
            print("gradient_record: %-12s change A %+.5f uA, B %+.5f uA" % (label, da, db_))
    print("gradient_record: wrote %s" % os.path.join(OUT, "gradient.txt"))


if __name__ == "__main__":
    main()
