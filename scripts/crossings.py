#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of the ranges and write the table."""

import argparse
import glob
import os
import re
import subprocess
import sys

CONFIG = "benches/records.toml"
CORNERS = ["ss_hot", "ff_low_supply", "ff_cold", "ss_low_rc", "ff_high_rc"]
BENCHES = ["ota", "rect", "mirror", "mirror_loop", "cal_loop", "startup"]

# The ota bench reads the saturation of the transconductor's devices by name,
# which its extraction renumbers.
SCHEMATIC_BENCHES = ["ota"]

# The sequencer's cells run on VCCD alone, so signoff refuses corners that set
# another VDDA for their deck. They run from the macro's own corners instead,
# and the passive crossings repeat the plain corner, since the cells have no
# kit resistor or capacitor.
LOGIC_BENCH = "seq_cells"
LOGIC_RUNS = {
    "ss_hot": ["--corner", "ss", "--at", "temp=85"],
    "ff_low_supply": ["--corner", "ff", "--at", "vccd=1.6"],
    "ff_cold": ["--corner", "ff", "--at", "temp=0"],
    "ss_low_rc": ["--corner", "ss"],
    "ff_high_rc": ["--corner", "ff"],
}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$")

# figures shown for each bench; the rest stay in the run folders
SHOWN = {
    "ota": ["gm_ua_per_v", "lin_a_pct", "offset_a_ua", "supply_ua", "sat_pcas_mv", "sat_ncas_mv", "sat_sink_mv", "cout_ff"],
    "rect": ["dead_time_ns_0p25", "dead_time_ns_2p0"],
    "mirror": ["gain_error_spread_pct", "amplitude_error_pct", "pedestal_current_ua", "supply_full_ua"],
    "mirror_loop": ["phase_margin_deg", "peak_bandwidth_mhz"],
    "cal_loop": ["phase_margin_deg"],
    "startup": ["bias_startup_us"],
    "seq_cells": ["ready_rise", "integ_rise", "integ_fall", "valid_rise"],
}


def figures(folder):
    """Figures printed as 'name = number' by a run's deck and post script."""
    found = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def logic_figures(folder):
    """Figures of the one run that a logic crossing's folder holds."""
    runs = glob.glob(os.path.join(folder, "spec", LOGIC_BENCH, "*"))
    return figures(runs[0]) if len(runs) == 1 else {}


def table(out, commit):
    lines = [
        "Corner crossings",
        "================",
        "",
        "The blocks' shortest benches were run once at the crossings of the specification's ranges by",
        f"``make crossings``, with the netlists of commit {commit}. The drawn cells are simulated as extracted and",
        "every other block as its schematic. This file is written by ``scripts/crossings.py``.",
        "A dash marks a figure that the run did not print, because the run failed or stopped early.",
        "",
        "=============== =====================",
        "Crossing        Corner",
        "=============== =====================",
        "ss_hot          ss, 3.0 V, 85 C, high R and C",
        "ff_low_supply   ff, 3.0 V, 85 C, low R and C",
        "ff_cold         ff, 3.6 V, 0 C, low R and C",
        "ss_low_rc       ss, 3.0 V, 0 C, low R and C",
        "ff_high_rc      ff, 3.6 V, 85 C, high R and C",
        "=============== =====================",
        "",
    ]
    for bench in BENCHES + [LOGIC_BENCH]:
        names = SHOWN[bench]
        lines += [bench, "-" * len(bench), ""]
        if bench == LOGIC_BENCH:
            lines += ["The cells run on VCCD alone: ss_hot is ss at 85 C, ff_low_supply is ff with VCCD at 1.6 V,",
                      "ff_cold is ff at 0 C, and the two passive crossings repeat ss and ff, because the cells",
                      "have no kit resistor or capacitor.", ""]
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - Figure"] + [f"     - {corner}" for corner in CORNERS]
        if bench == LOGIC_BENCH:
            results = {corner: logic_figures(os.path.join(out, "logic", corner)) for corner in CORNERS}
        else:
            folder = os.path.join(out, "schematic") if bench in SCHEMATIC_BENCHES else out
            results = {corner: figures(os.path.join(folder, "spec", bench, corner)) for corner in CORNERS}
        for name in names:
            lines.append(f"   * - {name}")
            for corner in CORNERS:
                value = results[corner].get(name)
                lines.append(f"     - {value:.4g}" if value is not None else "     - \u2013")
        lines.append("")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.rst")
    parser.add_argument("--jobs", default="4")
    parser.add_argument("--no-run", action="store_true", help="only write the table from an earlier run")
    args = parser.parse_args(argv[1:])

    if not args.no_run:
        print(f"crossings: {len(BENCHES)} benches at {len(CORNERS)} crossings", flush=True)
        drawn = [bench for bench in BENCHES if bench not in SCHEMATIC_BENCHES]
        command = ["signoff", "sim", CONFIG, *drawn, "--corner", ",".join(CORNERS), "-j", args.jobs, "--out", args.out]
        result = subprocess.run(command)
        print(f"crossings: signoff sim exited with {result.returncode}; every figure is recorded, met or not", flush=True)
        command = ["signoff", "sim", CONFIG, *SCHEMATIC_BENCHES, "--corner", ",".join(CORNERS), "-j", args.jobs,
                   "--schematic", "--out", os.path.join(args.out, "schematic")]
        result = subprocess.run(command)
        print(f"crossings: {', '.join(SCHEMATIC_BENCHES)} on the schematic exited with {result.returncode}", flush=True)
        for corner, where in LOGIC_RUNS.items():
            print(f"crossings: {LOGIC_BENCH} at {corner}", flush=True)
            command = ["signoff", "sim", "signoff/gopburst.toml", LOGIC_BENCH, *where,
                       "--out", os.path.join(args.out, "logic", corner)]
            result = subprocess.run(command)
            print(f"crossings: {LOGIC_BENCH} at {corner} exited with {result.returncode}", flush=True)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    with open(args.table, "w") as handle:
        handle.write(table(args.out, commit) + "\n")
    print(f"crossings: wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
