SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PYTHON ?= python3
PYTHON_EXE ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists rtl flow layout layout-png test pytest rtl-test signoff pending typ loop-full code-step crossings clean
all: netlists rtl

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem

# NETLISTS
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# LOGIC
RTL := $(wildcard rtl/*.sv)

rtl: build/rtl/narix_ctrl_cosim

build/rtl/narix_ctrl_cosim: benches/cosim/narix_ctrl_cosim.v $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s narix_ctrl_cosim -o $@ $^

# Stock OpenROAD flow in build/flow, with NUM_CORES threads (4 unless set)
flow:
	$(PYTHON) -m narix.flow

# LAYOUT
# Magic exits 0 when its script stops on an error, so the GDS is removed first and must come back.
layout: build/layout/fine_line.gds

build/layout/fine_line.gds: layout/fine_line.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/fine_line.log 2>&1
	@test -s $@ || { echo "no $@, see $(@D)/fine_line.log"; exit 1; }

layout-png: build/layout/fine_line.gds
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; view = lay.LayoutView(); \
	view.load_layout(sys.argv[1], 0); view.load_layer_props(sys.argv[2]); view.max_hier(); \
	view.set_config("background-color", "#ffffff"); view.set_config("grid-visible", "false"); \
	view.zoom_fit(); view.save_image(sys.argv[3], 1200, 340)' $< $(LYP) doc/fine_line_layout.png

# TESTS
test: pytest rtl-test signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

# Sixteen jobs at a time on 8 cores for the core, so that the flow and the short benches run beside the eight
# loop jobs, which would otherwise hold every slot for an hour. The loop bench's chains and the flow take a higher
# priority (narix/spice.py), so the cores go to the longest chains first.
# The drawn line's run goes beside it, and its log is printed once both have ended.
signoff: all layout
	@mkdir -p build
	signoff run signoff/fine_line.toml -j 2 > build/fine_line_signoff.log 2>&1 & drawn=$$!; \
	signoff run signoff/narix.toml -j 16; core=$$?; \
	wait $$drawn; drawn=$$?; cat build/fine_line_signoff.log; \
	test $$core -eq 0 && test $$drawn -eq 0

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# MAIN JOB
# signoff sim exits 1 while a row it prints is missed or unmeasured, pending or not, and that status is the job's.
typ: setup all
	@mkdir -p build
	signoff sim signoff/narix.toml loop --corner typ --samples 0 2>&1 | tee build/typ.log; status=$${PIPESTATUS[0]}; \
	echo "OPEN ITEMS (signoff/pending)"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; exit $$status

# Whole-transistor settling run at typical, outside CI; about an hour of CPU
loop-full: setup all
	@mkdir -p runs
	( time signoff sim signoff/narix.toml loop_full --corner typ --out build/loop_full ) 2>&1 | tee runs/loop_full_typ.txt
	cp build/loop_full/spec/loop_full/typ/settling_trace.csv runs/loop_full_typ_trace.csv

# CODE STEP
# The code-step rows of signoff/code_step.toml at every corner, outside CI (about 190 minutes of CPU, 15 ngspice
# processes at once). runs/code_step.md takes what signoff printed, and the job fails if the run did.
code-step: all layout
	@mkdir -p build runs
	@commit=$$(git rev-parse --short HEAD); test -z "$$(git status --porcelain)" || commit="$$commit, with uncommitted changes"; \
	command="signoff sim signoff/code_step.toml code_step --samples 0 -j 3 --out build/code_step"; \
	echo "$$command"; $$command 2>&1 | tee build/code_step.log; status=$${PIPESTATUS[0]}; \
	{ echo "# Code-step rows"; echo; \
	  echo "Printed by \`make code-step\` at commit $$commit. \`$$command\` exited with $$status."; echo; \
	  echo '```'; cat build/code_step.log; echo '```'; } > runs/code_step.md; exit $$status

# CORNER CROSSINGS
# Every block bench that a row reads and the blocks bench of the core (which runs the bbpd deck and reads its rail
# figure) at the crossings of signoff/crossings.toml, and the drawn fine line's bench at the same crossings through
# signoff/fine_line_crossings.toml, outside CI. One signoff sim
# a configuration and crossing, so that each row's verdict is printed for each crossing rather than its worst.
# runs/crossings.md takes what signoff printed, and the job fails if any run did. A trial on fewer:
# make crossings CROSSINGS=slow_cold CROSSING_BENCHES="overrun bbpd_sense" CROSSING_JOBS=1
CROSSINGS ?= slow_cold fast_hot_low ss_bcs ff_wcs metal_high
CROSSING_BENCHES ?= ccdc div4 coarse_line fine_line select_bank bbpd_sense pd_buffer edge_combiner out_driver rx_buffer \
	ccdc_overrun code_bank overrun blocks
CROSSING_DRAWN_BENCHES ?= fine
CROSSING_JOBS ?= 3

crossings: all layout
	@mkdir -p build/crossings
	@commit=$$(git rev-parse --short HEAD); test -z "$$(git status --porcelain)" || commit="$$commit, with uncommitted changes"; \
	{ echo "# Block benches at the corner crossings"; echo; \
	  echo "Printed by \`make crossings\` at commit $$commit, one \`signoff sim\` for each configuration and crossing."; } \
	  > build/crossings/record.md; \
	worst=0; for crossing in $(CROSSINGS); do \
	  for run in "crossings:$(strip $(CROSSING_BENCHES))" "fine_line_crossings:$(strip $(CROSSING_DRAWN_BENCHES))"; do \
	    config=$${run%%:*}; benches=$${run#*:}; test -n "$$benches" || continue; \
	    command="signoff sim signoff/$$config.toml $$benches --corner $$crossing --samples 0"; \
	    command="$$command -j $(CROSSING_JOBS) --out build/crossings/$$config/$$crossing"; \
	    echo "$$command"; $$command 2>&1 | tee build/crossings/$$config-$$crossing.log; status=$${PIPESTATUS[0]}; \
	    test $$status -le $$worst || worst=$$status; \
	    { echo; echo "## $$crossing, $$config"; echo; echo "\`$$command\` exited with $$status."; echo; \
	      echo '```'; cat build/crossings/$$config-$$crossing.log; echo '```'; } >> build/crossings/record.md; \
	  done; \
	done; \
	mv build/crossings/record.md runs/crossings.md; exit $$worst

clean:
	rm -rf build
