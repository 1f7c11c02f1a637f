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
# check -assert stops the build on a logic loop, which synth only reports. It
# runs on the coarse cells, since a loop through a reset pin is lost once the
# flops are split into fine cells.
read_slang rtl/irotrip_ctrl.sv
hierarchy -check -top irotrip_ctrl
yosys proc
check -assert
synth -top irotrip_ctrl -flatten -nofsm

# RESET STRUCTURE
# The build also stops on any flop output in the combinational cone of an
# asynchronous clear, set or load pin, loop or not.
select -set flops {t:$_*DFF*}
select -set async_nets @flops {%x:+[R,S,L,AD]} @flops %d
select -set async_cone @async_nets %cie*
select -assert-none @async_cone {%ci1:+[Q]} @flops %i
select -clear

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
