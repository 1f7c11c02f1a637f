yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Cells the netlist must not contain: power-gating and probe cells, delay and
# clock-delay cells, scan flops, latches, tristates and physical-only cells.
set avoid {
  *lpflow* *probe* *_bleeder* *dlygate* *dlymetal* *clkdlybuf* *clkinvlp*
  *sdf* *sedf* *dlx* *dlr* *dlc* *ebuf* *einv* *tap* *fill* *decap* *diode*
  *macro* *conb* *buf_16 *inv_16
}
set dont_use {}
foreach pattern $avoid { lappend dont_use -dont_use $pattern }

# SYNTHESIS
read_slang rtl/irotrip_ctrl.sv
hierarchy -check -top irotrip_ctrl
synth -top irotrip_ctrl -flatten -nofsm

# MAPPING
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

tee -o build/irotrip_ctrl_stat.txt stat -liberty $liberty
write_json build/irotrip_ctrl_cells.json
write_verilog -noattr build/irotrip_ctrl_cells.v
