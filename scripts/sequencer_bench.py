"""Sequencer bench around the detector model, on RTL and gates."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
TESTBENCH = os.path.join(ROOT, "tb", "gb_sequencer_model_tb.sv")
MODEL = os.path.join(ROOT, "model", "gb_detector_model.sv")
RTL = os.path.join(ROOT, "rtl", "gb_sequencer.sv")
NETLIST = os.path.join(ROOT, "build", "seq", "gb_sequencer.v")
PARAMS = os.path.join(ROOT, "tests", "cases", "seqbench_params.txt")

FIGURES = ("failures", "reset_unknown_outputs")
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


class BenchError(Exception):
    pass


def read_figures(text):
    lines = [line.strip() for line in text.splitlines()]

    # The summary is the testbench's last line, so without it the run did not finish.
    summaries = [SUMMARY.match(line) for line in lines if SUMMARY.match(line)]
    if len(summaries) != 1 or not SUMMARY.match(lines[-1]):
        raise BenchError("the testbench did not finish: no summary line at its end")

    figures = {}
    for name in FIGURES:
        values = [line.split("=", 1)[1].strip() for line in lines if line.split("=", 1)[0].strip() == name]
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times, once expected")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"{name} = {values[0]} is not a count")
        figures[name] = int(values[0])
    if int(summaries[0].group(2)) != figures["failures"]:
        raise BenchError(f"summary counts {summaries[0].group(2)} failures, the figure {figures['failures']}")
    return figures


def total(runs):
    return {name: sum(figures[name] for figures in runs) for name in FIGURES}


def run(command, log_path):
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode}, see {log_path}")
    return result.stdout


def bench(label, sources, defines, out):
    binary = os.path.join(out, f"seqbench_{label}.vvp")
    print(f"sequencer bench: compiling on {label}", flush=True)
    run(["iverilog", "-g2012", *defines, "-o", binary, TESTBENCH, MODEL, *sources],
        os.path.join(out, f"seqbench_{label}_compile.log"))
    print(f"sequencer bench: running on {label}", flush=True)
    log = os.path.join(out, f"seqbench_{label}.log")
    figures = read_figures(run(["vvp", "-n", binary, f"+gb_params={PARAMS}"], log))
    print(f"sequencer bench: {label} has {figures['failures']} failures and "
          f"{figures['reset_unknown_outputs']} unknown outputs after reset ({log})", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=NETLIST, help="synthesised sequencer (make seq-netlist)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "seq_bench")))
    args = parser.parse_args(argv)

    try:
        if not os.path.isfile(args.netlist):
            raise BenchError(f"{args.netlist} is missing: run make seq-netlist first")
        os.makedirs(args.out, exist_ok=True)
        runs = [
            bench("rtl", [RTL], [], args.out),
            bench("gates", [args.netlist, os.path.join(CELLS, "primitives.v"), os.path.join(CELLS, "sky130_fd_sc_hd.v")],
                  ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], args.out),
        ]
    except (BenchError, OSError) as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1

    for name, value in total(runs).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
