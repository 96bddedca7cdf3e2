# gopburst

CORNER ?= tt
CONFIG := signoff/gopburst.toml
PYTHON ?= python3
SEQ_NETLIST := build/seq/gb_sequencer.spice

.PHONY: all seq-netlist sim accuracy offset wake powerdown startup mirror-loop cal-loop rect ota mirror cx seq-cells \
        test signoff layout pex model-check sweep-periods clean

all: seq-netlist

# sequencer on kit cells
$(SEQ_NETLIST): rtl/gb_sequencer.sv scripts/synth_sequencer.tcl scripts/netlist_to_spice.py
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl -l build/seq/synth.log
	$(PYTHON) scripts/netlist_to_spice.py build/seq/gb_sequencer.json $(SEQ_NETLIST)

seq-netlist: $(SEQ_NETLIST)

# benches, one corner at a time
sim: $(SEQ_NETLIST)
	signoff sim $(CONFIG) sim --corner $(CORNER)

accuracy:
	signoff sim $(CONFIG) accuracy --corner $(CORNER)

offset:
	signoff sim $(CONFIG) offset --corner $(CORNER)

wake powerdown startup: $(SEQ_NETLIST)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

mirror-loop:
	signoff sim $(CONFIG) mirror_loop --corner $(CORNER)

cal-loop:
	signoff sim $(CONFIG) cal_loop --corner $(CORNER)

rect ota mirror cx:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

seq-cells: $(SEQ_NETLIST)
	signoff sim $(CONFIG) seq_cells --corner $(CORNER)

# own tests: measurements, netlist writer, sequencer testbench
test: $(SEQ_NETLIST)
	$(PYTHON) -m pytest -q tests

# whole sign-off
signoff: $(SEQ_NETLIST)
	signoff run $(CONFIG)

# not built yet; each is listed in signoff/pending
layout pex model-check sweep-periods:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
