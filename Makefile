PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_PORTS = clk por_n en bias_ok good trim0 trim1 trim2 trim3 trim4 cal_mode hyst_en hyst_force cal_done

export PDK_ROOT
export TMPDIR = /tmp

.PHONY: all logic netlist layout layout-png logic-test setup sim test crossings model records datasheet datasheet-plots flow

all: logic netlist flow layout model

logic: build/irotrip_ctrl.vvp

netlist: build/irotrip_ctrl_cells.spice

build/irotrip_ctrl.vvp: rtl/irotrip_ctrl.sv
	mkdir -p build
	iverilog -g2012 -Wall -s irotrip_ctrl -o $@ $<

build/irotrip_ctrl_cells.json: rtl/irotrip_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build
	yosys -q -l build/irotrip_ctrl_synth.log -c scripts/synth_ctrl.tcl

build/irotrip_ctrl_cells.spice: build/irotrip_ctrl_cells.json scripts/yosys_to_spice.py
	python3 scripts/yosys_to_spice.py $< $@ --kit $(KIT_SPICE) --ports "$(CTRL_PORTS)"

# LOGIC THROUGH THE STOCK FLOW
# The routed netlist, with its clock tree and wire capacitance, is the kit-cell logic of the benches.
FLOW_RESULTS = build/flow/results/sky130hd/irotrip_ctrl/base
KIT_TT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

flow: build/irotrip_ctrl_routed.spice

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: rtl/irotrip_ctrl.sv flow/config.mk flow/irotrip_ctrl.sdc scripts/flow.sh
	scripts/flow.sh

build/irotrip_ctrl_routed.json: $(FLOW_RESULTS)/6_final.v
	yosys -q -p "read_liberty -lib $(KIT_TT_LIB); read_verilog $<; hierarchy -check -top irotrip_ctrl; write_json $@"

build/irotrip_ctrl_routed.spice: build/irotrip_ctrl_routed.json $(FLOW_RESULTS)/6_final.spef scripts/yosys_to_spice.py
	python3 scripts/yosys_to_spice.py $< $@ --kit $(KIT_SPICE) --ports "$(CTRL_PORTS)" --subckt irotrip_ctrl_routed \
	  --spef $(FLOW_RESULTS)/6_final.spef --source "the stock flow's routed netlist (scripts/flow.sh)"

# The kit-cell benches share this clock; the ramp bench takes a longer one, which it stops itself.
# Both files are committed.
benches/clock.spice: scripts/clock_pwl.py
	python3 scripts/clock_pwl.py $@

benches/clock_ramp.spice: scripts/clock_pwl.py
	python3 scripts/clock_pwl.py $@ --stop 1.91e-3

# DRAWN CORE
layout: build/layout/irotrip_divider.gds build/layout/irotrip_comparator.gds

build/layout/irotrip_divider.gds build/layout/irotrip_comparator.gds &: layout/irotrip_core.py cells/irotrip_divider.spice cells/irotrip_comparator.spice
	mkdir -p build/layout
	$(PYTHON_EXE) layout/irotrip_core.py build/layout

# The committed pictures in doc/ are written here.
layout-png:
	$(PYTHON_EXE) layout/irotrip_core.py build/layout --png doc --layer-properties $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

logic-test: build/irotrip_ctrl_tb.vvp
	vvp -n build/irotrip_ctrl_tb.vvp

build/irotrip_ctrl_tb.vvp: tests/logic/irotrip_ctrl_tb.sv rtl/irotrip_ctrl.sv
	mkdir -p build
	iverilog -g2012 -Wall -s irotrip_ctrl_tb -o $@ $^

# VERILOG-A MODEL
model: build/irotrip.osdi

build/irotrip.osdi: model/irotrip.va
	mkdir -p build
	openvaf $< -o $@

# SET-UP, WHOLE-MONITOR RUN AND TESTS
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy scipy pytest matplotlib

# Outside CI: each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst.
crossings: setup all
	$(PYTHON) crossings/run.py

# Outside CI: the falling trip at every held code on the model and the transistors, and power-up ramps of
# 1, 10 and 100 ms on the model, recorded in doc/records.rst. The code record runs two ngspice at once.
records: setup all
	$(PYTHON) records/run.py

# DATASHEET
# Outside CI: the datasheet's runs write doc/datasheet_figures.csv, then its plots doc/datasheet_*.png, its
# draft table doc/datasheet_table.md and the power-on zone table in doc/datasheet.md. DATASHEET_CORES
# simulations run at a time. A brownout_cells run holds about 2 GB, so the whole run wants a free core and
# that memory for each simulation.
DATASHEET_CORES ?= 2

datasheet: setup all
	$(PYTHON) datasheet/run.py --cores $(DATASHEET_CORES)
	$(MAKE) datasheet-plots

datasheet-plots: setup
	$(PYTHON) doc/datasheet_plots.py
	$(PYTHON) datasheet/table.py

sim: setup all
	signoff sim signoff/irotrip.toml monitor --corner tt --out build/sim/monitor
	$(PYTHON) -m measure.plot build/sim/monitor/spec/monitor/tt/monitor.data doc/monitor_tt.png

# Each configuration's verdict goes to its own log, which CI reads.
SIGNOFF_CONFIGS = irotrip_divider irotrip_comparator irotrip

test: setup all
	$(PYTHON) -m pytest -q tests
	mkdir -p build
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run signoff/$$config.toml > build/signoff_$$config.log 2>&1; status=$$?; \
	  cat build/signoff_$$config.log; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
