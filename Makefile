#=============================================================================
# Makefile   build, main job and tests of rattle-rect
#=============================================================================

SHELL      := /bin/bash
TCLSH      ?= tclsh
YOSYS      ?= yosys
SIGNOFF    ?= signoff
SIMFLAGS   ?=
KIT_SPICE  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GMID       := build/gmid/nfet_01v8.tsv build/gmid/pfet_01v8.tsv build/gmid/nfet_01v8_lvt.tsv
CTRL       := build/rtl/rr_ctrl.spice
LAYOUT     := build/layout/rr_core.gds build/layout/rr_bias.gds build/layout/rr_pgmon.gds
MAGIC      ?= magic
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build gmid rtl layout model pce test unit signoff clean powerloss plots crossings crossings-macro wakesweep model-params records lightload dropoutsweep

#--- main job --------------------------------------------------------------------
all: build pce

build: gmid rtl layout model

pce: build
	$(SIGNOFF) sim signoff/rattle.toml pce --corner tt --at vpk=2.0 --out build/signoff/pce

#--- gm/ID tables ----------------------------------------------------------------
gmid: $(GMID)

$(GMID) &: gmid/sweep.tcl gmid/gmid.tcl
	$(TCLSH) gmid/sweep.tcl build/gmid

#--- logic as kit cells ----------------------------------------------------------
rtl: $(CTRL)

build/rtl/rr_ctrl.json: rtl/rr_ctrl.sv rtl/synth.tcl
	mkdir -p build/rtl
	SYNTH_OUT=build/rtl TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth.log -c rtl/synth.tcl

$(CTRL): build/rtl/rr_ctrl.json rtl/ctrl_spice.tcl
	$(TCLSH) rtl/ctrl_spice.tcl $< $(KIT_SPICE) $@

#--- Verilog-A model and the logic for co-simulation ------------------------------
MODEL      := build/model/rr_model.osdi build/model/rr_ctrl_cosim.vvp
KIT_VLOG   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

model: $(MODEL)

build/model/rr_model.osdi: model/rr_model.va
	mkdir -p build/model
	openvaf $< -o $@

build/model/rr_ctrl_cosim.vvp: rtl/rr_ctrl_cosim.sv rtl/rr_ctrl.sv
	mkdir -p build/model
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $^ $(KIT_VLOG)/primitives.v $(KIT_VLOG)/sky130_fd_sc_hd.v

#--- drawn blocks ------------------------------------------------------------------
# Each layout/NAME.tcl writes build/layout/NAME.gds; rr_core also reads the
# bridge's and comparator's scripts.
layout: $(LAYOUT)

build/layout/rr_core.gds: layout/bridge.tcl layout/cmp.tcl

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	LAYOUT_OUT=build/layout $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
		> build/layout/$*.log 2>&1 < /dev/null || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

#--- tests -------------------------------------------------------------------------
test: unit signoff

unit: build
	bash tests/run.sh

signoff: build
	status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

#--- recorded runs -----------------------------------------------------------------
# Input removed in power-down until POR, then restored; the result is kept in doc/runs.
powerloss: build
	mkdir -p doc/runs
	echo "# Written by make powerloss: benches/powerloss.sp at tt, drawn blocks extracted." > doc/runs/powerloss_tt.txt
	set -o pipefail; $(SIGNOFF) sim signoff/rattle.toml powerloss --corner tt --out build/signoff/powerloss \
		| tee -a doc/runs/powerloss_tt.txt

# Datasheet curves in doc/plots, from the last signoff run and two bench runs at tt,
# and the core's layout.
plots: build
	$(TCLSH) doc/plots/plots.tcl
	for cell in rr_core rr_bias rr_pgmon; do \
		$(PYTHON_EXE) doc/plots/layout.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

# Block benches at the crossings of the specification's ranges, kept in doc/runs.
crossings: build
	mkdir -p doc/runs
	echo "# Written by make crossings: block benches of benches/crossings.toml, drawn blocks extracted, others schematic." > doc/runs/crossings.txt
	set -o pipefail; $(SIGNOFF) sim benches/crossings.toml pgth biasstart lsw por enin clkin \
		--out build/signoff/crossings | tee -a doc/runs/crossings.txt

# Whole-macro benches on the extracted core at the same crossings, 1.9 V peak.
crossings-macro: build
	mkdir -p doc/runs
	echo "# Written by make crossings-macro: whole-macro benches of benches/crossings.toml, drawn blocks extracted, 1.9 V peak." > doc/runs/crossings_macro.txt
	echo "# Tree: $$(git describe --always --dirty 2>/dev/null)" >> doc/runs/crossings_macro.txt
	set -o pipefail; $(SIGNOFF) sim benches/crossings.toml pce loop coldstart wake --at vpk=1.9 $(SIMFLAGS) \
		--out build/signoff/crossings_macro | tee -a doc/runs/crossings_macro.txt

# Wake-up at eight release phases at each corner, 1.9 V peak, kept in doc/runs.
wakesweep: build
	mkdir -p doc/runs
	echo "# Written by make wakesweep: benches/wake.sp, drawn blocks extracted, 1.9 V peak." > doc/runs/wake_sweep.txt
	echo "# Tree: $$(git describe --always --dirty 2>/dev/null)" >> doc/runs/wake_sweep.txt
	set -o pipefail; $(SIGNOFF) sim signoff/rattle.toml wake --corner tt,ss_cold,ff_hot --at vpk=1.9 \
		--at phase=0,0.125,0.25,0.375,0.5,0.625,0.75,0.875 $(SIMFLAGS) \
		--out build/signoff/wakesweep | grep -E '^wake ' | tee -a doc/runs/wake_sweep.txt

# Storage's maximum under light loads at ff_hot and 2.1 V peak, kept in doc/runs.
lightload: build
	mkdir -p doc/runs
	echo "# Written by make lightload: benches/lightload.sp at ff_hot, 2.1 V peak, drawn blocks extracted." > doc/runs/light_load.txt
	echo "# Tree: $$(git describe --always --dirty 2>/dev/null)" >> doc/runs/light_load.txt
	set -o pipefail; $(SIGNOFF) sim signoff/rattle.toml lightload --corner ff_hot --at vpk=2.1 \
		--at rl=20k,50k,100k,200k $(SIMFLAGS) --out build/signoff/lightload | tee -a doc/runs/light_load.txt

# Dropout and restore at 0.95 V, 0.85 V and 30 mV above the POR's falling
# threshold (vlevel=0) at each corner, kept in doc/runs.
dropoutsweep: build
	mkdir -p doc/runs
	echo "# Written by make dropoutsweep: benches/dropout.sp, 1.9 V peak, drawn blocks extracted; vlevel 0 is 30 mV above the POR's fall." > doc/runs/dropout_sweep.txt
	echo "# Tree: $$(git describe --always --dirty 2>/dev/null)" >> doc/runs/dropout_sweep.txt
	set -o pipefail; $(SIGNOFF) sim signoff/rattle.toml dropout --corner tt,ss_cold,ff_hot --at vpk=1.9 \
		--at vlevel=0.95,0.85,0 $(SIMFLAGS) --out build/signoff/dropoutsweep | tee -a doc/runs/dropout_sweep.txt

#--- model records -------------------------------------------------------------------
# The model bench at tt gives the parameters; the logic bench reads them from
# model/params_tt.spice, and the records from the run folder.
MODEL_RUN := build/signoff/model_tt/spec/model/tt

model-params: build
	$(SIGNOFF) sim signoff/rattle.toml model --corner tt --out build/signoff/model_tt
	{ echo "* params_tt.spice   model parameters at tt, generated by make model-params"; \
	  cat $(MODEL_RUN)/params.spice; } > model/params_tt.spice

# PCE and storage against frequency and a waking MCU, kept in doc/runs and
# plotted in doc/plots; needs gnuplot.
records: build
	test -r $(MODEL_RUN)/params.spice || $(MAKE) model-params
	$(TCLSH) model/records.tcl $(MODEL_RUN)
