# ==============================================================================
# Makefile   Build, tests and sign-off of GEOAR
# ==============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
DC_INPUT ?= 0.1

BUILD    := build
COSIM    := $(BUILD)/cosim/geoar_ctrl_cosim.so
LOCKUP   := $(BUILD)/lockup/lockup_tb

RTL      := rtl/geoar_ctrl.sv
VFLAGS   := -Wall -Wno-DECLFILENAME --timescale 1ns/1ps

.PHONY: all setup cosim lockup logic-bench logic-reset clip-levels flow layout extracted layout-plot test check dc sndr-sweep signoff clean

all: cosim lockup layout extracted

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest
	@for tool in ngspice verilator $(SIGNOFF); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
# vlnggen names the library after the first .v file and builds in the
# current folder, so it runs inside build/cosim.

cosim: $(COSIM)

$(COSIM): rtl/geoar_ctrl_cosim.v $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- $(VFLAGS) \
	    ../../rtl/geoar_ctrl_cosim.v ../../$(RTL) > vlnggen.log 2>&1
	test -f $(COSIM) || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	grep -o 'VL_DATA([0-9]*,[a-z_]*' $(BUILD)/cosim/geoar_ctrl_cosim_obj_dir/outputs.h \
	    | cut -d, -f2 | tr '\n' ' ' | grep -qx 'ya yb pa pb misc ' \
	    || { rm -f $(COSIM); echo "d_cosim output ports out of order"; exit 1; }

$(LOCKUP): $(RTL) model/geoar_model.sv tb/lockup_tb.sv
	mkdir -p $(BUILD)/lockup
	verilator --binary --timing $(VFLAGS) --top-module lockup_tb \
	    --Mdir $(BUILD)/lockup -o lockup_tb $^ > $(BUILD)/lockup/build.log 2>&1 \
	    || { cat $(BUILD)/lockup/build.log; exit 1; }

# Held inputs from every kind of restart, once with each corner's integrator
# swings and overrange trip from tb/clip_levels.txt; any lock-up or trap fails.
CLIP_LEVELS := tb/clip_levels.txt

lockup: $(LOCKUP) $(CLIP_LEVELS)
	test $$(grep -cv '^#' $(CLIP_LEVELS)) -eq 4 || { echo "$(CLIP_LEVELS) needs four corners"; exit 1; }
	awk '!/^#/ && NF != 4 { exit 1 }' $(CLIP_LEVELS) || { echo "$(CLIP_LEVELS) needs four columns"; exit 1; }
	grep -v '^#' $(CLIP_LEVELS) | xargs -P 4 -L 1 sh -c \
	    '$(LOCKUP) +v1_clip=$$1 +v2_clip=$$2 +v2_over=$$3 | grep -v "^- " > $(BUILD)/lockup/$$0.txt'
	@for corner in $$(grep -v '^#' $(CLIP_LEVELS) | cut -d' ' -f1); do \
	    echo "== $$(grep "^$$corner " $(CLIP_LEVELS) | tr -s ' ') (corner, v1 swing in LSB, v2 swing and overrange trip in D)"; \
	    cat $(BUILD)/lockup/$$corner.txt; done
	@for corner in $$(grep -v '^#' $(CLIP_LEVELS) | cut -d' ' -f1); do \
	    grep -q '^lockups = 0$$' $(BUILD)/lockup/$$corner.txt && grep -q '^traps = 0$$' $(BUILD)/lockup/$$corner.txt \
	        || { echo "lock-ups or traps at $$corner"; exit 1; }; done

# Self-checking bench and Icarus reset test, built in build/logic_bench and
# build/logic_reset; each prints its figure as signoff reads it.
logic-bench:
	$(PYTHON) -m geoar.logic_bench

logic-reset:
	$(PYTHON) -m geoar.logic_reset

# Integrator swings and overrange trip on transistors at the four corners
clip-levels: setup extracted
	$(PYTHON) -m geoar.clip_levels

# ------------------------------------------------------------------------------
# OpenROAD flow
# ------------------------------------------------------------------------------
# The stock flow from synthesis to the KLayout DRC, in build/flow on two cores;
# prints slack at the slow and fast corners and the violations left.

flow:
	$(PYTHON) -m geoar.logic_flow

# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------
# Block benches at the corners of tb/crossed.toml, run once outside CI. Use
# CROSSED_JOBS=4 while the machine is shared.

CROSSED_JOBS ?= 8

.PHONY: crossed
crossed: setup extracted
	$(PYTHON) -m geoar.crossed --jobs $(CROSSED_JOBS)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Magic reports a failing script only in its log, so the GDS is removed first
# and the log is searched afterwards.

PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := $(BUILD)/layout/sc_integrator.gds

layout: $(LAYOUT)

$(LAYOUT): layout/sc_integrator.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sc_integrator.tcl \
	    </dev/null > $(BUILD)/layout/magic.log 2>&1
	! grep -i "error" $(BUILD)/layout/magic.log
	test -s $@

# Magic's extraction of the drawn cell, as signoff makes it (merged set empty
# in signoff/sc_integrator.toml), then with the fingers of each transistor
# merged, which both configurations simulate in its place.
MERGED     := $(BUILD)/extracted/sc_integrator.merged.spice
CELL_SPICE := spice/sc_integrator.sp spice/ota_fc.sp spice/sc_cmfb.sp

extracted: $(MERGED)

$(MERGED): $(LAYOUT) $(CELL_SPICE) geoar/merge_fingers.py signoff/sc_integrator.toml
	rm -rf $(BUILD)/extracted && mkdir -p $(BUILD)/extracted
	$(SIGNOFF) extract signoff/sc_integrator.toml sc_integrator -D merged= \
	    --to $(BUILD)/extracted/magic --out $(BUILD)/extracted/log > $(BUILD)/extracted/extract.log 2>&1 \
	    || { cat $(BUILD)/extracted/extract.log; exit 1; }
	$(PYTHON) -m geoar.merge_fingers $(BUILD)/extracted/magic/sc_integrator.spice $@

layout-plot: doc/sc_integrator_layout.png

doc/sc_integrator_layout.png: layout/plot_layout.py $(LAYOUT)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) $@

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test: setup lockup
	$(PYTHON) -m pytest -q tests

check: test

dc: setup cosim extracted
	$(PYTHON) -m geoar.dc_progress tt $(DC_INPUT)

# SNDR of the model against level, from the parameters that model_sndr left
# at CORNER (signoff sim signoff/geoar.toml model_sndr --corner CORNER) or
# from PARAMS=FILE
CORNER ?= tt
PARAMS ?=

sndr-sweep: setup
	$(PYTHON) -m geoar.sndr_sweep --corner $(CORNER) $(PARAMS)

signoff: setup cosim extracted
	$(SIGNOFF) run signoff/geoar.toml

clean:
	rm -rf $(BUILD)
