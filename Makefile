BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PYTHON_EXE ?= /opt/eda/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR ?= /tmp

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv tables sizing ctrl model logic layout flow channel mismatch mismatch-ends guess-op forced-state loop-check track crossings plots test clean

CORNER ?= tt
JOBS ?= 4

all: tables ctrl dual model layout

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

tables: $(BUILD)/gmid/nfet_01v8.pkl

$(BUILD)/gmid/nfet_01v8.pkl: sizing/gmid_sweep.sp llano/gmid.py $(VENV)/done
	rm -rf $(BUILD)/gmid && mkdir -p $(BUILD)/gmid/run
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > $(BUILD)/gmid/run/.spiceinit
	sed -e "s#{PDK_ROOT}#$(PDK_ROOT)#g" -e "s#{OUT}#$(abspath $(BUILD))/gmid#g" sizing/gmid_sweep.sp > $(BUILD)/gmid/run/sweep.sp
	cd $(BUILD)/gmid/run && ngspice -b sweep.sp > sweep.log 2>&1
	! grep -qi "error" $(BUILD)/gmid/run/sweep.log
	$(PYTHON) -m llano.gmid $(BUILD)/gmid

sizing: tables
	for script in sizing/*.py; do echo "== $$script"; $(PYTHON) $$script || exit 1; done

ctrl: $(BUILD)/ctrl/llano_ctrl.spice

$(BUILD)/ctrl/llano_ctrl.spice: rtl/llano_ctrl.sv rtl/synth.tcl rtl/spice_netlist.py $(VENV)/done
	yosys -q -c rtl/synth.tcl
	$(PYTHON) rtl/spice_netlist.py

# the two-channel logic in kit cells, and its program for ngspice's d_cosim
.PHONY: dual
dual: $(BUILD)/dual/llano_dual_cosim.vvp

DUAL_RTL := rtl/llano_dual_logic.sv rtl/llano_dual_ctrl.sv rtl/llano_track.sv
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

$(BUILD)/dual/llano_dual_logic.v: $(DUAL_RTL) rtl/synth_dual.tcl
	yosys -q -c rtl/synth_dual.tcl

$(BUILD)/dual/llano_dual_cosim.vvp: rtl/llano_dual_cosim.sv $(BUILD)/dual/llano_dual_logic.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s llano_dual_cosim -o $@ $^ \
	  $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

model: $(BUILD)/model/llano_shaper.osdi

$(BUILD)/model/llano_shaper.osdi: model/llano_shaper.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# controller bench and reset test, on the RTL and the gate netlist
logic: ctrl
	python3 tb/run.py tb
	python3 tb/run.py reset

DRAWN := lbp_core tia_out rgc_input

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.py layout/draw.py | $(VENV)/done
	$(PYTHON) layout/$*.py $@ doc/$*_layout.png

# the controller through the kit's OpenROAD flow, and its layout picture
flow:
	python3 flow/run.py
	$(PYTHON_EXE) flow/plot.py

channel: all
	signoff sim signoff/llano_shaper.toml channel --corner tt --samples 0

# one bench at one corner, for example make bench-thd CORNER=ss_cold
BENCH_CONFIG = $(or $(if $(filter core,$*),signoff/lbp_core.toml),$(if $(filter tia,$*),signoff/tia_out.toml),$(if $(filter rgc,$*),signoff/rgc_input.toml),signoff/llano_shaper.toml)

bench-%: all
	signoff sim $(BENCH_CONFIG) $* --corner $(CORNER) --samples 0 -j $(JOBS)

# the f0 and Q rows over the mismatch samples
mismatch: all
	signoff sim signoff/llano_shaper.toml ac --corner tt --samples 30 -j $(JOBS)

# the same over 100 samples at the two crossings where temperature and capacitance shift f0 the same
# way, a record beyond the 30 samples of the rows
mismatch-ends: all
	signoff sim signoff/llano_ends.toml ac --corner ss_hot,ff_cold --samples 100 -j $(JOBS)

# the operating point from the fixed initial guesses alone, no release transient, a record
guess-op: all
	signoff sim benches/records.toml guess_op --corner tt --samples 30 -j $(JOBS)

# the released channel started from either section's latched state, at five corners, a record
forced-state: all
	signoff sim benches/records.toml forced_state --corner tt,ss_cold,ff_hot,ss_cold_low,ff_hot_1v7 --samples 0 -j $(JOBS)

# the loops at nets against the loops opened in the schematic's halves and at the booster's gm
loop-check: all
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/llano_shaper.toml tia_loop --corner $$corner --samples 0 --schematic; \
	  signoff sim benches/records.toml tia_halves --corner $$corner --samples 0 --schematic; \
	  signoff sim signoff/llano_shaper.toml rgc_loop --corner $$corner --samples 0 --schematic; \
	  signoff sim benches/records.toml rgc_gm --corner $$corner --samples 0 --schematic; \
	done

# llano_dual's tracking bench at tt, both channels through tracking at transistor level, a long run
track: all
	signoff sim benches/track.toml track --corner tt --samples 0

crossings: all
	$(PYTHON) -m llano.crossings --jobs $(JOBS)

plots: all
	PYTHONPATH=. $(PYTHON) doc/plots.py
	$(PYTHON_EXE) flow/plot.py $(BUILD)/signoff/llano_shaper/spec/logic_flow/tt/flow/results/sky130hd/llano_ctrl/base/6_final.gds doc/llano_ctrl_layout.png

# the configurations run side by side, and their logs are printed in turn
test: all
	$(PYTHON) -m pytest -q tests
	mkdir -p $(BUILD)/logs
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f $(BUILD)/logs/$$name.status; \
	  ( signoff run $$config > $(BUILD)/logs/$$name.log 2>&1; echo $$? > $(BUILD)/logs/$$name.status ) & \
	done; wait
	status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); cat $(BUILD)/logs/$$name.log; \
	  [ "$$(cat $(BUILD)/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
