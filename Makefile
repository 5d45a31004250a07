# ashtrack_lpf build and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lpf_beta_ref lpf_rtrim lpf_startup lpf_bias_mirrors lpf_ota
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FILTER_BENCHES := core startup ac noise thd step func trim ota
PYTHON ?= python3

.PHONY: all netlist typ corners mc ota pytest signoff pending test clean
all: netlist

netlist: $(NETLISTS)

# Write one leaf netlist from its schematic
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Run the whole filter at one corner or all three
typ: netlist
	@set -e; for bench in $(FILTER_BENCHES); do signoff sim signoff/lpf.toml $$bench --corner tt; done

corners: netlist
	@set -e; for corner in tt ss_cold ff_hot; do \
	  for bench in $(FILTER_BENCHES); do signoff sim signoff/lpf.toml $$bench --corner $$corner; done; done

# Run the OTA deck at the typical and the slow, cold corner
ota: netlist
	@set -e; for corner in tt ss_cold; do signoff sim signoff/lpf.toml ota --corner $$corner; done

# Run the mismatch samples of the main function
mc: netlist
	signoff sim signoff/lpf.toml func --corner tt --samples 10

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration, then run the tests
signoff: netlist
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# Print every item that is still open
pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: signoff pytest pending

clean:
	rm -rf build
