# hesper-lfp: build, test and sign-off.
#   make            build everything from source (the logic's transistor netlist, the core's GDS)
#   make layout     the drawn core: build/gds/lfp_core.gds from layout/lfp_core.py
#   make test       pytest, then signoff run on every configuration in signoff/
#   make demo       the whole channel at tt, and a plot of its output (build/demo/channel_tt.png)
#   make sim BENCH=gain CORNER=tt   one bench at one corner, while designing
#   make tables     gm/ID tables swept in ngspice (build/tables/), and the OTA's first-cut sizes
#   make plots      the datasheet's plots (doc/*.png) from the last signoff runs
#   make crossings  the shortest benches at the corners' crossings (outside CI; notes/crossings.md)
#   make clean
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp
BENCH ?= gain
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout test pytest signoff demo sim tables plots crossings clean

all: logic layout

logic: build/lfp_ctrl.spice

build/lfp_ctrl.json: rtl/lfp_ctrl.sv rtl/synth.tcl
	yosys -q -c rtl/synth.tcl

build/lfp_ctrl.spice: build/lfp_ctrl.json rtl/netlist.py
	$(PYTHON) rtl/netlist.py

layout: build/gds/lfp_core.gds

build/gds/lfp_core.gds: $(wildcard layout/*.py)
	$(PYTHON) layout/lfp_core.py $@

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

sim: all
	signoff sim signoff/lfp.toml $(BENCH) --corner $(CORNER)

demo: all
	signoff sim signoff/lfp.toml channel --corner tt
	$(PYTHON) -m lfp.plots demo build/signoff/lfp.sim.channel/spec/channel/tt build/demo/channel_tt.png

tables:
	$(PYTHON) -m lfp.sizing tables
	$(PYTHON) -m lfp.sizing ota

CROSSINGS := ss_lv_cold_rclow ff_lv_hot_rchigh ff_hv_cold ss_hv_hot
crossings: all
	@mkdir -p build/crossings
	@set -e; for c in $(CROSSINGS); do for b in loop noise startup channel; do \
	  echo "== $$b at $$c"; \
	  signoff sim crossings/lfp_crossings.toml $$b --corner $$c > build/crossings/$$b.$$c.log 2>&1 \
	    || echo "   $$b at $$c: signoff sim exited non-zero (see build/crossings/$$b.$$c.log)"; \
	  grep -E '^(row|$$b )' build/crossings/$$b.$$c.log || true; done; done

plots:
	$(PYTHON) -m lfp.plots datasheet

clean:
	rm -rf build
