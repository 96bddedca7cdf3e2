#!/usr/bin/env python3
"""Sequencer netlist to SPICE on the kit's cell subcircuits."""

import argparse
import json
import os
import re
import sys

TOP = "gb_sequencer"
SUPPLY_PINS = {"VPWR": "VCCD", "VPB": "VCCD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT_NODES = {"0": "VSS", "1": "VCCD"}

# Tie cells that hilomap adds carry no port directions, and each uses one of its two outputs.
TIE_OUTPUTS = {"sky130_fd_sc_hd__conb_1": ("HI", "LO")}


def fail(message):
    sys.exit(f"netlist_to_spice: error: {message}")


def read_subckt_pins(path):
    """Return the pin order of every .subckt in a SPICE file."""
    pins = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                current = None
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                pins[current] = words[2:]
            elif words[0].startswith("+") and current is not None:
                pins[current] += " ".join(words)[1:].split()
            else:
                current = None
    return pins


def node_from_name(name):
    """Turn a Verilog net name into a plain SPICE node name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def name_nets(module):
    """Give every net bit one node name, ports first."""
    names = {}
    port_order = []

    # Name the port bits
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            node = f"{port}{index}" if len(bits) > 1 else port
            if isinstance(bit, str):
                fail(f"port {port} is tied to a constant")
            if bit in names:
                fail(f"port bit {node} shares a net with {names[bit]}")
            names[bit] = node
            port_order.append(node)

    # Name the internal bits that kept a name
    for net, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = node_from_name(net)
            names[bit] = f"{base}_{index}" if len(bits) > 1 else base

    # Catch node names that differ only in case
    seen = {}
    for node in names.values():
        key = node.lower()
        if key in seen and seen[key] != node:
            fail(f"nodes {seen[key]} and {node} differ only in case")
        seen[key] = node

    return names, port_order


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("spice", help="SPICE file to write")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    cell_file = os.path.join(
        os.path.abspath(pdk_root),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    )
    if not os.path.isfile(cell_file):
        fail(f"kit cell file {cell_file} not found")

    # Read the kit's pin order
    print(f"netlist_to_spice: reading pin order from {cell_file}")
    subckt_pins = read_subckt_pins(cell_file)
    print(f"netlist_to_spice: {len(subckt_pins)} cell subcircuits")

    # Read the synthesised netlist
    print(f"netlist_to_spice: reading {args.json}")
    with open(args.json) as handle:
        design = json.load(handle)
    if TOP not in design["modules"]:
        fail(f"module {TOP} not in {args.json}")
    module = design["modules"][TOP]
    names, port_order = name_nets(module)

    # Connect every instance in the kit's pin order
    lines = []
    floating = 0
    usage = {}
    for number, (cell, info) in enumerate(module["cells"].items(), start=1):
        cell_type = info["type"]
        if cell_type not in subckt_pins:
            fail(f"cell {cell} of type {cell_type} has no subcircuit in the kit")
        connections = info["connections"]
        directions = info.get("port_directions", {})
        order = subckt_pins[cell_type]

        extra = set(connections) - set(order)
        if extra:
            fail(f"cell {cell} ({cell_type}) has pins {sorted(extra)} that the kit's subcircuit lacks")

        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    fail(f"cell {cell} ({cell_type}) connects supply pin {pin} in the netlist")
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections:
                if directions.get(pin) == "output" or pin in TIE_OUTPUTS.get(cell_type, ()):
                    floating += 1
                    nodes.append(f"open_{number}_{pin}")
                    continue
                fail(f"cell {cell} ({cell_type}) leaves pin {pin} unconnected")
            bits = connections[pin]
            if len(bits) != 1:
                fail(f"cell {cell} ({cell_type}) pin {pin} is {len(bits)} bits wide")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in CONSTANT_NODES:
                    fail(f"cell {cell} ({cell_type}) pin {pin} is driven by '{bit}'")
                nodes.append(CONSTANT_NODES[bit])
            else:
                nodes.append(names.setdefault(bit, f"n{bit}"))

        lines.append(f"xu{number} {' '.join(nodes)} {cell_type}")
        usage[cell_type] = usage.get(cell_type, 0) + 1

    # Count transistors
    transistors = 0
    with open(cell_file) as handle:
        body = handle.read()
    for cell_type, count in usage.items():
        block = re.search(
            rf"^\.subckt {re.escape(cell_type)} .*?^\.ends", body, re.M | re.S | re.I
        )
        devices = sum(1 for row in block.group(0).splitlines() if row[:1].upper() == "X")
        transistors += devices * count

    # Write the subcircuit
    header = ["VCCD", "VSS"] + port_order
    os.makedirs(os.path.dirname(os.path.abspath(args.spice)), exist_ok=True)
    with open(args.spice, "w") as handle:
        handle.write(f"* {TOP} on sky130_fd_sc_hd cells\n")
        handle.write(f".include {cell_file}\n\n")
        handle.write(f".subckt {TOP} {' '.join(header)}\n")
        handle.write("\n".join(lines))
        handle.write(f"\n.ends {TOP}\n")

    print(f"netlist_to_spice: {len(lines)} cells, {transistors} transistors, "
          f"{floating} open outputs")
    print(f"netlist_to_spice: wrote {args.spice}")


if __name__ == "__main__":
    main()
