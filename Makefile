# ashtrack_lpf build and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORE_LEAVES := lpf_beta_ref lpf_rtrim lpf_startup lpf_bias_mirrors
CELLS := $(CORE_LEAVES) lpf_ota
CORE_PARTS := spice/lpf_bias_core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/lpf_bias_core.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FILTER_BENCHES := core startup ac noise thd step func trim ota
PYTHON ?= python3

.PHONY: all netlist typ corners mc sigma drift steps range crossings pex ota pytest signoff pending test clean
all: netlist

netlist: $(NETLISTS)

# Write one leaf netlist from its schematic
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Join the bias core's SPICE level and its four leaves into one cell
build/netlist/lpf_bias_core.spice: $(CORE_PARTS)
	@mkdir -p build/netlist
	@{ echo "* Written by make from $(CORE_PARTS)"; \
	  for part in $(CORE_PARTS); do echo; cat $$part; done; } > $@.tmp
	@mv $@.tmp $@
	@echo "wrote $@"

# Draw the bias core with the kit's device generators
.PHONY: layout layout-png
layout: build/layout/lpf_bias_core.gds

build/layout/lpf_bias_core.gds: layout/lpf_bias_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/lpf_bias_core.tcl </dev/null > build/layout/magic.log 2>&1; \
	  grep -h '^lpf_bias_core:' build/layout/magic.log; \
	  test -f $@ || { tail -20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }
	@echo "wrote $@"

# Picture of the drawn core for the documents
layout-png: build/layout/lpf_bias_core.gds
	@$${PYTHON_EXE:?set PYTHON_EXE to the Python with the klayout module} doc/figures/plot_layout.py

# Manual runs outside CI: JOBS cores, each target in its own folder under OUT
JOBS ?= 8
OUT ?= build/signoff
SAMPLES ?= 10
SIGMA_SAMPLES ?= 20
SIM = signoff sim -j $(JOBS)
SUMMARY = $(PYTHON) tools/summary.py
CORNERS := tt,ss_cold,ff_hot
CROSSINGS := ss_cold,ff_hot_low_supply,ss_cold_low_rc,ss_hot_low_rc,ss_hot_high_rc,ff_cold_high_rc,ff_cold_low_rc,ff_hot_high_rc

NOMINAL_BENCHES := core startup func ac noise thd step
NOMINAL_FIGURES := core.iref_ua startup.settle_pct startup.idd_ua func.rejection_db ac.cutoff_mhz \
  ac.peaking_db noise.noise_uvrms thd.thd_dbc step.overshoot_pct trim.cutoff_mhz trim.untrimmed_mhz trim.code
TYPICAL_BENCHES := core startup ac noise thd trim
TYPICAL_FIGURES := core.iref_ua startup.settle_pct startup.idd_ua ac.cutoff_mhz ac.peaking_db \
  noise.noise_uvrms thd.thd_dbc trim.cutoff_mhz trim.untrimmed_mhz trim.code
SIGMA_FIGURES := core.iref_ua trim.untrimmed_mhz offset.offset_mv
CROSSING_BENCHES := core startup start_supply ota trim
CROSSING_FIGURES := core.iref_ua core.ib1_code0_ua core.ib1_code15_ua startup.settle_pct \
  'start_supply.start_vdd_code*_v' 'ota.least_sat_mv_*' 'ota.least_weak_mv_*' 'ota.mirror_*' \
  'ota.gain_db_*' 'ota.gm_pole_mhz_*' trim.cutoff_mhz trim.code
CROSSING_RULES := --require 'dead bias:core.*_ua>=0.2' --require 'dead bias:startup.settle_pct<=5' \
  --require 'start above the lowest supply:start_supply.start_vdd_code*_v<=1.62' \
  --require 'OTA device within 25 mV of saturation:ota.least_sat_mv_*>=25' \
  --require 'weak-inversion OTA device under 4 UT:ota.least_weak_mv_*>=0' \
  --require 'trim code at an end of its range:ota.code>=1' --require 'trim code at an end of its range:ota.code<=14' \
  --require 'trim code at an end of its range:trim.code>=1' --require 'trim code at an end of its range:trim.code<=14'

# Run the whole filter at the typical corner
typ: netlist
	$(SIM) --out $(OUT)/typ signoff/lpf.toml $(FILTER_BENCHES) --corner tt

# Run the nominal set at the three corners, the trim bench at every temperature
corners: netlist
	@status=0; \
	$(SIM) --out $(OUT)/corners signoff/lpf.toml $(NOMINAL_BENCHES) --corner $(CORNERS) --samples 0 || status=1; \
	$(SIM) --out $(OUT)/corners_trim signoff/lpf.toml trim --corner $(CORNERS) --samples 0 --at temp=-40,27,125 || status=1; \
	$(SUMMARY) $(OUT)/corners $(OUT)/corners_trim $(NOMINAL_FIGURES:%=--figure %) || status=1; \
	if [ $$status -ne 0 ]; then echo "corners: a run failed, a row missed or the summary failed, see above"; fi; \
	exit $$status

# Run the OTA deck at the three corners, on the schematic because it probes devices
ota: netlist
	$(SIM) --out $(OUT)/ota signoff/lpf.toml ota --corner $(CORNERS) --schematic

# Run the typical set over the fixed mismatch seeds at every corner
mc: netlist
	@status=0; \
	$(SIM) --out $(OUT)/mc signoff/lpf.toml $(TYPICAL_BENCHES) --corner $(CORNERS) --samples $(SAMPLES) || status=1; \
	$(SUMMARY) $(OUT)/mc $(TYPICAL_FIGURES:%=--figure %) || status=1; \
	if [ $$status -ne 0 ]; then echo "mc: a run failed, a row missed or the summary failed, see above"; fi; \
	exit $$status

# Spread of the reference current, the untrimmed cutoff and the output offset at tt and 27 C
sigma: netlist
	@status=0; \
	$(SIM) --out $(OUT)/sigma signoff/lpf.toml core trim offset --corner tt --samples $(SIGMA_SAMPLES) --at temp=27 || status=1; \
	$(SUMMARY) $(OUT)/sigma $(SIGMA_FIGURES:%=--figure %) || status=1; \
	if [ $$status -ne 0 ]; then echo "sigma: a run failed, a row missed or the summary failed, see above"; fi; \
	exit $$status

# Terms of the trimmed cutoff's drift at -40, 27 and 125 C, on the schematic core
drift: netlist
	$(SIM) --out $(OUT)/drift signoff/lpf.toml drift --corner $(CORNERS) --schematic --at temp=-40,27,125

# Cutoff at every trim code at 27 C and 1.8 V, for the step table
steps: netlist
	$(SIM) --out $(OUT)/steps signoff/lpf.toml steps --corner $(CORNERS) --at temp=27 --at vdd=1.8 \
	  --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
	@$(SUMMARY) $(OUT)/steps --figure steps.cutoff_mhz

# Cutoff at every trim code at both passive extremes, at 27 and 125 C
range: netlist layout
	$(SIM) --out $(OUT)/range signoff/lpf.toml steps --corner ss_cold,ff_hot --at temp=27,125 --at vdd=1.8 \
	  --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
	@$(SUMMARY) $(OUT)/range --figure steps.cutoff_mhz

# Run each block's shortest bench at the crossings, outside CI
crossings: netlist
	@status=0; \
	$(SIM) --out $(OUT)/crossings crossings/lpf_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 || status=1; \
	$(SUMMARY) $(OUT)/crossings $(CROSSING_FIGURES:%=--figure %) $(CROSSING_RULES) || status=1; \
	if [ $$status -ne 0 ]; then echo "crossings: a run failed or a crossing missed, see above"; fi; \
	exit $$status

# Input bound at every corner and temperature, after the 27 C trim
.PHONY: swing model
swing: netlist layout
	$(SIM) --out $(OUT)/swing signoff/lpf.toml swing --corner $(CORNERS) --at temp=-40,27,125

# Real-number model against the transistor filter at every corner
model: netlist layout
	$(SIM) --out $(OUT)/model signoff/lpf.toml model --corner $(CORNERS)

# Run the trim register through the stock flow
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py --work build/flow

# Trim bench on the extracted and on the schematic bias core
pex: netlist layout
	@$(PYTHON) tools/pex.py layout signoff/lpf.toml
	$(SIM) --out $(OUT)/pex_extracted signoff/lpf.toml trim --corner tt --samples 0
	$(SIM) --out $(OUT)/pex_schematic signoff/lpf.toml trim --corner tt --samples 0 --schematic
	@$(PYTHON) tools/pex.py compare $(OUT)/pex_extracted $(OUT)/pex_schematic

# Real-number model and trim register, in Icarus
MODEL_RECORDS ?= build/records/model
MODEL_PARAMS := $(OUT)/model_records/spec/model/tt/model_parameters.json
LOGIC_WORK ?= build/logic
.PHONY: model-records logic

# THD over input level at 200 kHz and at the 1.27 MHz peak of OTA1's current,
# and a long output spectrum, on the model with the parameters that the model
# bench measures at tt
model-records: netlist layout
	$(SIM) --out $(OUT)/model_records signoff/lpf.toml model --corner tt
	@mkdir -p $(MODEL_RECORDS)
	@status=0; \
	for tone in 200e3 1.27e6; do \
	  $(PYTHON) tools/model_records.py --params $(MODEL_PARAMS) --frequency $$tone \
	    --out $(MODEL_RECORDS)/tone_$$tone > $(MODEL_RECORDS)/records_$$tone.txt || status=1; \
	  cat $(MODEL_RECORDS)/records_$$tone.txt; \
	done; exit $$status

# Trim register bench and reset test
logic:
	$(PYTHON) tools/logic_bench.py --work $(LOGIC_WORK)

# Plots and datasheet of one whole sign-off run, by default that of signoff/lpf.toml
DATASHEET_RUN ?= build/signoff/lpf
.PHONY: figures datasheet
figures:
	$(PYTHON) doc/figures/plot_figures.py --run $(DATASHEET_RUN)

datasheet: figures
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN)

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration, then run the tests
signoff: netlist layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# Print every item that is still open
pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: signoff pytest pending

clean:
	rm -rf build
