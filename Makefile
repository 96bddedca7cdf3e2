# gopburst

CORNER ?= tt
CONFIG := signoff/gopburst.toml
RECORDS := benches/records.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
SEQ_NETLIST := build/seq/gb_sequencer.spice
CORE_CELLS := gb_rect_pair gb_mirror_opamp gb_mirror_res gb_integrator gb_ota gb_cal_loop gb_input_switch gb_bias
CORE_GDS := $(CORE_CELLS:%=build/layout/%.gds)

.PHONY: all seq-netlist sim accuracy offset wake powerdown startup mirror-loop cal-loop rect ota mirror cx seq-cells \
        b2b rect-accuracy ota-accuracy integ-accuracy adc-precharge vccd-ramp trim-ends crossings accuracy-mismatch noise \
        mirror-start gradient bank-match \
        peak peak-sim peak-accuracy mode-memory \
        test signoff layout pex core-plot model-check sweep-periods flow clean

all: seq-netlist layout

# sequencer on kit cells
$(SEQ_NETLIST): rtl/gb_sequencer.sv scripts/synth_sequencer.tcl scripts/netlist_to_spice.py
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl -l build/seq/synth.log
	$(PYTHON) scripts/netlist_to_spice.py build/seq/gb_sequencer.json $(SEQ_NETLIST)

seq-netlist: $(SEQ_NETLIST)

# benches, one corner at a time
sim: $(SEQ_NETLIST) $(CORE_GDS)
	signoff sim $(CONFIG) sim --corner $(CORNER)

accuracy: $(CORE_GDS)
	signoff sim $(CONFIG) accuracy --corner $(CORNER)

offset: $(CORE_GDS)
	signoff sim $(CONFIG) offset --corner $(CORNER)

wake powerdown startup: $(SEQ_NETLIST) $(CORE_GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

mirror-loop: $(CORE_GDS)
	signoff sim $(CONFIG) mirror_loop --corner $(CORNER)

cal-loop: $(CORE_GDS)
	signoff sim $(CONFIG) cal_loop --corner $(CORNER)

rect mirror cx: $(CORE_GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The ota bench probes the transconductor's devices by name, which only its schematic keeps.
ota:
	signoff sim $(CONFIG) ota --corner $(CORNER) --schematic

ota-accuracy integ-accuracy: $(CORE_GDS)
	signoff sim signoff/gopburst_$(subst -accuracy,,$@).toml $(subst -,_,$@) --corner $(CORNER)

seq-cells: $(SEQ_NETLIST)
	signoff sim $(CONFIG) seq_cells --corner $(CORNER)

b2b: $(SEQ_NETLIST) $(CORE_GDS)
	signoff sim $(CONFIG) b2b --corner $(CORNER)

rect-accuracy: $(CORE_GDS)
	signoff sim signoff/gopburst_rect.toml rect_accuracy --corner $(CORNER)

# peak-detect mode
peak:
	signoff sim $(CONFIG) peak --corner $(CORNER)

peak-sim mode-memory: $(SEQ_NETLIST) $(CORE_GDS)
	signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER)

bank-match: $(CORE_GDS)
	signoff sim $(CONFIG) bank_match --corner $(CORNER)

peak-accuracy: $(CORE_GDS)
	signoff sim $(CONFIG) peak_accuracy --corner $(CORNER)

# runs recorded outside CI
adc-precharge: $(SEQ_NETLIST) $(CORE_GDS)
	signoff sim $(CONFIG) b2b --corner tt --at adc_at_valid=1 --out build/records/adc_precharge

vccd-ramp: $(SEQ_NETLIST) $(CORE_GDS)
	signoff sim $(CONFIG) vccd_ramp --corner tt --out build/records/vccd_ramp_tt
	signoff sim $(CONFIG) vccd_ramp --corner ff --at temp=85 --out build/records/vccd_ramp_ff

trim-ends:
	signoff sim $(RECORDS) ota --corner ff,ss_low_rc --at itrim=0,30u --schematic --out build/records/trim_ends

crossings: $(SEQ_NETLIST)
	$(PYTHON) scripts/crossings.py

accuracy-mismatch: $(CORE_GDS)
	signoff sim $(RECORDS) accuracy --corner tt -j 3 --out build/records/accuracy_mismatch

noise: $(CORE_GDS)
	signoff sim $(RECORDS) noise --corner tt,ss,ff -j 3 --out build/records/noise

mirror-start: $(CORE_GDS)
	signoff sim $(RECORDS) mirror_start --corner tt,ss,ff -j 3 --out build/records/mirror_start

gradient: $(CORE_GDS)
	$(PYTHON_EXE) scripts/gradient_record.py

# own tests: measurements, netlist writer, sequencer testbench
test: $(SEQ_NETLIST)
	$(PYTHON) -m pytest -q tests

# whole sign-off
signoff: $(SEQ_NETLIST) $(CORE_GDS)
	signoff run $(CONFIG)
	signoff run signoff/gopburst_rect.toml
	signoff run signoff/gopburst_mirror.toml
	signoff run signoff/gopburst_ota.toml
	signoff run signoff/gopburst_integ.toml
	signoff run signoff/gopburst_cal.toml
	signoff run signoff/gopburst_switch.toml
	signoff run signoff/gopburst_bias.toml

# drawn core
$(CORE_GDS) &: $(wildcard layout/gb_*.py)
	$(PYTHON_EXE) layout/gb_core.py build/layout $(CORE_CELLS)

layout: $(CORE_GDS)

pex: $(CORE_GDS)
	signoff run signoff/gopburst_rect.toml --only drc,lvs,pex
	signoff run signoff/gopburst_mirror.toml --only drc,lvs,pex
	signoff run signoff/gopburst_ota.toml --only drc,lvs,pex
	signoff run signoff/gopburst_integ.toml --only drc,lvs,pex
	signoff run signoff/gopburst_cal.toml --only drc,lvs,pex
	signoff run signoff/gopburst_switch.toml --only drc,lvs,pex
	signoff run signoff/gopburst_bias.toml --only drc,lvs,pex

core-plot: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot_core.py build/layout doc/drawn_core.png

# detector model
model-check: $(CORE_GDS)
	signoff sim $(CONFIG) model_check --corner $(CORNER)

sweep-periods: $(CORE_GDS)
	rm -rf build/sweep_periods
	for corner in tt ss ff; do \
		signoff sim $(CONFIG) period_sweep --corner $$corner --out build/sweep_periods/$$corner || exit 1; \
	done
	$(PYTHON) scripts/collect_sweep.py build/sweep_periods build/sweep_periods.txt

# sequencer through the stock OpenROAD flow
flow:
	bash scripts/flow_sequencer.sh

clean:
	rm -rf build
