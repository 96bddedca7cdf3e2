"""Tests of the sequencer: its testbench on RTL and gates, and its SPICE netlist."""

import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
BUILD = os.path.join(ROOT, "build", "seq")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
CASES = os.path.join(HERE, "cases")


def run_testbench(sources, name, defines=()):
    binary = os.path.join(BUILD, f"{name}.vvp")
    print(f"compiling {name}")
    subprocess.run(["iverilog", "-g2012", *defines, "-o", binary, os.path.join(ROOT, "tb", "gb_sequencer_tb.sv"), *sources],
                   check=True, cwd=ROOT)
    print(f"running {name}")
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=ROOT)
    lines = result.stdout.strip().splitlines()
    assert lines, "the testbench printed nothing"
    return lines


def figure(lines, name):
    values = [line.split("=")[1] for line in lines if line.startswith(name + " =")]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return int(values[0])


def test_testbench_on_rtl():
    lines = run_testbench([os.path.join(ROOT, "rtl", "gb_sequencer.sv")], "tb_rtl")
    assert lines[-1].endswith(", 0 failed"), lines[-1]
    assert figure(lines, "reset_unknown_outputs") == 0
    assert figure(lines, "failures") == 0


def test_testbench_on_gates():
    netlist = os.path.join(BUILD, "gb_sequencer.v")
    assert os.path.isfile(netlist), "run make seq-netlist first"
    lines = run_testbench([netlist, os.path.join(CELLS, "verilog", "primitives.v"), os.path.join(CELLS, "verilog", "sky130_fd_sc_hd.v")],
                          "tb_gates", defines=("-DFUNCTIONAL", "-DUNIT_DELAY=#1"))
    assert lines[-1].endswith(", 0 failed"), lines[-1]
    assert figure(lines, "reset_unknown_outputs") == 0


def kit_pins():
    pins = {}
    with open(os.path.join(CELLS, "spice", "sky130_fd_sc_hd.spice")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    return pins


def test_spice_pin_order_matches_kit():
    # map every pin through the kit's order; a swapped pin would tie one net to two nodes
    with open(os.path.join(BUILD, "gb_sequencer.json")) as handle:
        module = json.load(handle)["modules"]["gb_sequencer"]
    with open(os.path.join(BUILD, "gb_sequencer.spice")) as handle:
        rows = [line.split() for line in handle if line[:2].lower() == "xu"]
    cells = list(module["cells"].values())
    assert len(rows) == len(cells) > 50
    pins = kit_pins()
    supply = {"VPWR": "VCCD", "VPB": "VCCD", "VGND": "VSS", "VNB": "VSS"}
    node_of, bit_of = {}, {}
    for cell, row in zip(cells, rows):
        assert row[-1] == cell["type"]
        order, nodes = pins[cell["type"]], row[1:-1]
        assert len(order) == len(nodes)
        for pin, node in zip(order, nodes):
            if pin in supply:
                assert node == supply[pin], f"{cell['type']} pin {pin} on {node}"
                continue
            if pin not in cell["connections"]:
                continue
            bit = str(cell["connections"][pin][0])
            assert node_of.setdefault(bit, node) == node, f"net {bit} on {node_of[bit]} and {node}"
            assert bit_of.setdefault(node, bit) == bit, f"node {node} carries nets {bit_of[node]} and {bit}"


def test_writer_refuses_unknown_cell(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "netlist_to_spice.py"),
                             os.path.join(CASES, "seq_unknown_cell.json"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, env=dict(os.environ, PDK_ROOT=PDK_ROOT))
    assert result.returncode != 0
    assert "nokit_fd_sc_hd__inv_1" in result.stderr + result.stdout
    assert not (tmp_path / "out.spice").exists()


def test_writer_refuses_missing_pin(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "netlist_to_spice.py"),
                             os.path.join(CASES, "seq_missing_pin.json"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, env=dict(os.environ, PDK_ROOT=PDK_ROOT))
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_writer_leaves_unused_tie_output_open(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "netlist_to_spice.py"),
                             os.path.join(CASES, "seq_tie_cell.json"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, env=dict(os.environ, PDK_ROOT=PDK_ROOT))
    assert result.returncode == 0, result.stderr + result.stdout
    lines = [line.split() for line in (tmp_path / "out.spice").read_text().splitlines() if line.startswith("xu")]
    tie = [words for words in lines if words[-1] == "sky130_fd_sc_hd__conb_1"]
    assert len(tie) == 1
    assert any(node.startswith("open_") for node in tie[0][1:-1])
