CELLS := ai_load negm_pair tail_mirror amp_loop buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BENCH ?= function
CORNER ?= tt
PYTHON ?= python3

export PDK := ihp-sg13g2

.PHONY: deps netlist sim test signoff crossings core_hold powerup_hold schematics layout pictures plots rtl flow clean

netlist: $(NETLISTS)

# xschem exits 0 without writing when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

schematics:
	$(PYTHON) xschem/place.py

# KLayout's python module and the kit's PCell library
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# sizes come from the netlists
layout: build/netlist/ai_load.spice build/netlist/negm_pair.spice
	$(LAYOUT_ENV) $(LAYOUT_PYTHON) layout/core.py

pictures: layout
	$(LAYOUT_ENV) $(LAYOUT_PYTHON) layout/picture.py

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

sim: deps netlist layout
	signoff sim signoff/tunko.toml $(BENCH) --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/tunko.toml

# from the records of a sign-off, or of a signoff sim folder given as RUN
RUN ?= build/signoff/tunko

plots: deps
	$(PYTHON) -m tunko.plots $(RUN)

# the core with its tail held, outside CI, results go to doc/operating_point.rst
HOLD_CORNERS := tt,slow_cold,slow_hot,fast_cold,fast_hot
HOLD_JOBS ?= 2

core_hold: deps netlist layout
	signoff sim benches/core_hold.toml core_hold --corner $(HOLD_CORNERS) -j $(HOLD_JOBS) --out build/core_hold \
	  > build/core_hold.log 2>&1; status=$$?; $(PYTHON) -m tunko.core_hold table build/core_hold; \
	  test $$status = 0 || { echo "signoff sim exited $$status, see build/core_hold.log"; exit 1; }

# once before the corners close; results go to doc/crossings.rst
CROSSINGS := slow_cold_high,fast_hot_low,fast_wcs,slow_bcs
CROSSING_BENCHES := ai_ac function startup

crossings: netlist layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 8 --out build/crossings \
	  > build/crossings.log 2>&1 || echo "signoff sim exited non-zero, see build/crossings.log"
	grep -E "^row " build/crossings.log

# en's least low time after power-up, outside CI; results go to the datasheet's operating conditions
POWERUP_CORNERS := tt,slow_cold,slow_hot
EN_HOLDS := 400n,500n,600n,700n,800n,1u,1.2u,1.5u,2u
POWERUP_JOBS ?= 8

powerup_hold: netlist layout
	signoff sim signoff/tunko.toml powerup --corner $(POWERUP_CORNERS) --at en_hold=$(EN_HOLDS) -j $(POWERUP_JOBS) --out build/powerup_hold \
	  > build/powerup_hold.log 2>&1 || echo "signoff sim exited non-zero, see build/powerup_hold.log"
	grep -E "^powerup " build/powerup_hold.log
	@for log in build/powerup_hold/spec/powerup/*/post.log; do echo "$$(basename $$(dirname $$log)): $$(tr '\n' ' ' < $$log)"; done

# the divider's Icarus bench and its stock flow, as signoff runs them
rtl:
	$(PYTHON) -m tunko.logic rtl

flow:
	NUM_CORES=$(or $(NUM_CORES),2) $(PYTHON) -m tunko.logic flow

clean:
	rm -rf build
