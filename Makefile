# PACED-RING: the main job and the tests.
#   make            netlists, the model's module, and the ring's sizing run beside the whole sign-off (the main job)
#   make test       netlists and the modules built from source, the logic's lint and reset test, unit tests beside
#                   `signoff run` on each configuration in signoff/ (what .ci/run calls)
#   make loop-long  the whole transistor loop at every corner (longruns/), out of CI; 97 to 137
#                   minutes a corner (one core each, the machine loaded); appends what it ran and what it gave to longruns/record.md
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all netlists model rtl layout size unit test signoff loop-long flow clean

# The sizing run (one ngspice at a time, about 11 minutes) goes beside the sign-off.
all: netlists model layout
	$(MAKE) -j2 size signoff

# ---- netlists generated from schematics (vco_cell) ----
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
netlists: cells/vco_cell.spice

cells/vco_cell.spice: cells/vco_cell.sch
	mkdir -p $(HOME)/.xschem build/netlists
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlists -N vco_cell.spice $(CURDIR)/cells/vco_cell.sch
	{ echo '* vco_cell: generated from cells/vco_cell.sch by `make netlists` (xschem); do not edit.'; \
	  grep -v '^\*\* sch_path:' build/netlists/vco_cell.spice | grep -v '^\.end$$'; } > $@
	grep -q '^\.subckt vco_cell in out vctrl vp b0 b1 b2 b0n b1n b2n vdd vss$$' $@

# ---- the model's oscillator and divider (model/vco_div.va: one band; model/vco_bands.va: eight), compiled for ngspice ----
OPENVAF ?= openvaf
model: build/model/vco_div.osdi build/model/vco_bands.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# ---- the drawn ring: Magic, by script (the two tiles, then the ring); GDS under build/, a PNG under doc/ ----
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := layout/devices.tcl layout/periphery.tcl layout/vco_stage.tcl layout/vco_ring.tcl layout/canonical.py
layout: build/layout/vco_ring.gds doc/vco_ring_layout.png

build/layout/vco_ring.gds: $(LAYOUT_SCRIPTS) cells/vco_ring.spice cells/vco_cell.spice
	mkdir -p build/layout
	for script in periphery vco_stage vco_ring; do \
	  $(MAGIC) layout/$$script.tcl > build/layout/$$script.log 2>&1 || { tail -n 20 build/layout/$$script.log; exit 1; }; done
	grep -q '^DRC vco_ring: 0$$' build/layout/vco_ring.log || { grep '^DRC' build/layout/*.log; exit 1; }
	$(PYTHON) layout/canonical.py build/layout/vco_ring_extracted.spice

# generated from the GDS by layout/plot.py (KLayout)
doc/vco_ring_layout.png: build/layout/vco_ring.gds layout/plot.py
	$(PYTHON) layout/plot.py build/layout/vco_ring.gds $@ 1200

# ---- the balanced-cell sizing run of the ring ----
size: cells/vco_cell.spice build/layout/vco_ring.gds
	$(PYTHON) sizing/size_ring.py

unit: model
	$(PYTHON) -m pytest -q tests

# ---- the logic: Verilator lint, Yosys (read_slang) elaboration, Icarus reset test ----
RTL := $(shell cat rtl/pll_ctrl.f)
rtl: $(RTL) tests/rtl/reset_tb.sv
	mkdir -p build/rtl
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL)
	yosys -q -l build/rtl/yosys.log -p 'read_slang $(RTL) --top pll_ctrl; hierarchy -check -top pll_ctrl; proc; check -assert'
	iverilog -g2012 -o build/rtl/reset_tb.vvp -s reset_tb $(RTL) tests/rtl/reset_tb.sv
	vvp -n build/rtl/reset_tb.vvp | tee build/rtl/reset_tb.log
	grep -q '^RESET TEST PASS' build/rtl/reset_tb.log

# ---- the logic through the kit's stock OpenROAD flow, and its timing, DRC and LVS (the flow bench,
# which `make test` runs through signoff); alone: ----
flow:
	$(PYTHON) flow/run.py

# every configuration in signoff/ (the locked limits files are included by them, not run), side by
# side; each one's output is printed whole when it ends
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff:
	$(MAKE) -k -O -j$(words $(CONFIGS)) $(CONFIGS:signoff/%.toml=signoff-run-%)

signoff-run-%:
	$(SIGNOFF) run signoff/$*.toml

# ---- the whole transistor loop, out of CI ----
LONG := longruns/paced_ring_long.toml
loop-long:
	mkdir -p build/loop-long
	status=0; $(SIGNOFF) sim $(LONG) loop > build/loop-long/sim.log 2>&1 || status=$$?; \
	{ echo; echo "## $$(date -u '+%Y-%m-%d %H:%M') UTC, commit $$(git rev-parse --short HEAD), exit $$status"; \
	  echo; echo '```'; grep -E '^(loop |row |Not a sign-off)' build/loop-long/sim.log || tail -n 20 build/loop-long/sim.log; \
	  echo '```'; } >> longruns/record.md; \
	tail -n 30 build/loop-long/sim.log; exit $$status

# the unit tests run beside the configurations (each one's output printed whole when it ends)
test: netlists model rtl layout
	$(MAKE) -k -O -j$(words unit $(CONFIGS)) unit $(CONFIGS:signoff/%.toml=signoff-run-%)

clean:
	rm -rf build
