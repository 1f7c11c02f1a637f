export DESIGN_NAME = irotrip_ctrl
export DESIGN_NICKNAME = irotrip_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(IROTRIP_ROOT)/rtl/irotrip_ctrl.sv
export SDC_FILE = $(IROTRIP_ROOT)/flow/irotrip_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the 3-bit state; fsm recoding makes a set flop.
export SYNTH_ARGS = -nofsm

# TIMING CORNERS
# ss at 1.60 V and ff at 1.95 V, both at -40 C, bound the logic's own range from 0 to 70 C.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Same cells kept out as in the project's own synthesis: power gating, probes,
# delay cells, scan flops, latches, tristates and the largest drivers.
export DONT_USE_CELLS += *lpflow* *probe* *_bleeder* *dlygate* *dlymetal* *clkdlybuf* *clkinvlp* \
  *sdf* *sedf* *dlx* *dlr* *dlc* *ebuf* *einv* *macro* *buf_16 *inv_16

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
