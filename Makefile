# MBARO-tank build and checks

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pair tail varactor bandbank buffer detector comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := pair tail varactor bandbank buffer detector comparator
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export TMPDIR ?= /tmp

.PHONY: all netlist layout extract rtl model sim test pytest signoff clean sequencer-bench flow crossings kv datasheet

all: netlist layout extract rtl model

# LEAF NETLISTS
# xschem exits 1 with no netlist where HOME has no .xschem folder, and drops
# netlists when many start in the same second unless undo runs in memory.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* for $<"; exit 1; }

# CORE LAYOUT
# Each script draws one leaf with the kit's device generators and writes CELL.gds in build/layout.
layout: $(LAYOUTS)

# The old GDS goes first, so that a script that stops on an error leaves none behind.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

# The varactor reads its bias resistor length from its schematic netlist, and it, the
# band bank and the buffer draw their substrate ring from layout/ring.tcl.
build/layout/varactor.gds: build/xschem/varactor.spice layout/ring.tcl
build/layout/bandbank.gds: layout/ring.tcl
build/layout/buffer.gds: layout/ring.tcl

# Every drawn leaf is signed off on this extraction, with its parallel fingers
# folded, so that the benches above it stay fast.
FOLDED := pair varactor bandbank tail buffer detector comparator
extract: $(FOLDED:%=build/layout/%.ext.spice)
.SECONDARY: $(FOLDED:%=build/layout/%.flat.spice)

build/layout/%.flat.spice: build/layout/%.gds layout/extract.tcl
	cd build/layout && rm -f $*.flat.spice && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/extract.tcl) > $*.extract.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.extract.log"; exit 1; }

build/layout/%.ext.spice: build/layout/%.flat.spice build/xschem/%.spice scripts/fold_fingers.py
	$(PYTHON) scripts/fold_fingers.py $< $@ --cell $* --schematic build/xschem/$*.spice

# SEQUENCER
rtl: build/rtl/mbaro_seq.vvp build/rtl/mbaro_seq_tb.vvp build/rtl/mbaro_seq_reset_tb.vvp build/rtl/macro_tester.vvp \
     build/rtl/search_tester.vvp

build/rtl/mbaro_seq.vvp: rtl/mbaro_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/mbaro_seq_tb.vvp: rtl/mbaro_seq.sv tb/mbaro_seq_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/mbaro_seq_reset_tb.vvp: rtl/mbaro_seq.sv tb/mbaro_seq_reset_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# VERILOG-A MODEL
model: build/model/mbaro_vco.osdi

build/model/mbaro_vco.osdi: model/mbaro_vco.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# WHOLE MACRO AT TT
sim: netlist rtl
	signoff sim signoff/mbaro_tank.toml macro --corner tt

# EVERYTHING FROM SOURCE, THEN SIGN-OFF
pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ runs whole, side by side, and each one's verdict counts.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlist layout extract rtl model pytest
	@mkdir -p build/test
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  cat build/test/$$name.log; [ "$$(cat build/test/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf build

# SEQUENCER BENCH (prints failures = N and unknown_outputs = N)
# Both testbenches run even when the first fails, and a crash or a missing line in either fails the bench.
sequencer-bench: build/rtl/mbaro_seq_tb.vvp build/rtl/mbaro_seq_reset_tb.vvp
	@set -o pipefail; status=0; \
	  vvp -n build/rtl/mbaro_seq_tb.vvp | tee build/rtl/mbaro_seq_tb.log | grep -E '^(FAIL|checks|failures) ' || status=1; \
	  vvp -n build/rtl/mbaro_seq_reset_tb.vvp | tee build/rtl/mbaro_seq_reset_tb.log \
	    | grep -E '^(UNKNOWN|FATAL|resets:|unknown_outputs) ' || status=1; \
	  exit $$status

# SEQUENCER PLACE AND ROUTE (prints setup_slack_ns, hold_slack_ns and violations)
# The stock flow runs from scratch in build/flow, then the routed design is timed at each corner.
flow:
	$(PYTHON) flow/run.py

build/rtl/macro_tester.vvp: rtl/mbaro_seq.sv tb/macro_tester.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/search_tester.vvp: rtl/mbaro_seq.sv tb/search_tester.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# CROSSINGS AND TUNING GAIN, OUTSIDE CI
# Each block's shortest bench at every crossing of design/runs.toml, then the table in doc/.
# Runs of one bench share a folder, so a bench's crossings run one after another.
CROSSINGS := ss_hv_cold ff_lv_hot ss_lv_hot ss_low_passives ff_high_passives
CROSSING_BENCHES := tuning startup detector flag buffer

# The table names the commit that the runs were made on, and says so when the tree had changes.
CROSSINGS_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD || echo ' with uncommitted changes')

crossings: $(CROSSING_BENCHES:%=crossings-%)
	$(PYTHON) scripts/crossings_table.py build/crossings $(CROSSING_BENCHES) --out doc/crossings.md \
	  --commit "$(CROSSINGS_COMMIT)" --date "$$(date -u +%Y-%m-%d)"

crossings-%: netlist layout extract
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  rm -f build/crossings/$*.$$corner.md; \
	  signoff sim design/runs.toml $* --corner $$corner > build/crossings/$*.$$corner.log 2>&1; \
	  cp build/signoff/runs.sim.$*/spec/table.md build/crossings/$*.$$corner.md 2>/dev/null || true; \
	done

kv: netlist
	signoff sim design/runs.toml kv --corner tt

# DATASHEET, OUTSIDE CI
# Needs matplotlib. Reads the records of a finished signoff run of both configurations and writes
# doc/datasheet.md with its plots, for example: make datasheet COMMIT=abc1234 DATE=2026-12-24
RUN ?= build/signoff
OUT ?= doc

datasheet:
	@test -n "$(COMMIT)" && test -n "$(DATE)" || { echo "make datasheet needs the CI run's COMMIT=... and DATE=..."; exit 1; }
	$(PYTHON) scripts/datasheet.py $(RUN) --commit $(COMMIT) --date $(DATE) --out $(OUT)
