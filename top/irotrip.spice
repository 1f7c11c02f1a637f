* irotrip top level
* The logic is the subcircuit irotrip_logic, which a deck takes from one of the files in logic/
* (Icarus through d_cosim, the synthesised kit cells, or a held code).

.subckt irotrip VDD VSS VCAL CLK EN RST_N CAL_DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* ANALOG CORE
xbias VDD VSS vbp vbn bias_ok irotrip_bias
xdivider VDD VSS tap mid irotrip_divider
xpreset VDD VSS mid tap cal_mode_a hyst_en_a irotrip_preset
xvref VDD VSS trim0_a trim1_a trim2_a trim3_a trim4_a cal_mode_a vref irotrip_vref
xmux VDD VSS tap VCAL vref cal_mode_a inp inm irotrip_mux
xcomparator VDD VSS vbp inp inm cal_mode_a hyst_en_a hyst_force_a good irotrip_comparator
xreset VDD VSS good CAL_DONE EN RST_N irotrip_reset
xpor VDD VSS por_n irotrip_por

* ANALOG TO LOGIC
xbuf_clk CLK VSS VSS VDD VDD clk_l sky130_fd_sc_hd__buf_1
xbuf_en EN VSS VSS VDD VDD en_l sky130_fd_sc_hd__buf_1
xbuf_por_n por_n VSS VSS VDD VDD por_n_l sky130_fd_sc_hd__buf_1
xbuf_bias_ok bias_ok VSS VSS VDD VDD bias_ok_l sky130_fd_sc_hd__buf_1
xbuf_good good VSS VSS VDD VDD good_l sky130_fd_sc_hd__buf_1

* LOGIC
xlogic VDD VSS clk_l por_n_l en_l bias_ok_l good_l trim0_l trim1_l trim2_l trim3_l trim4_l
+ cal_mode_l hyst_en_l hyst_force_l cal_done_l irotrip_logic

* LOGIC TO ANALOG
xbuf_trim0 trim0_l VSS VSS VDD VDD trim0_a sky130_fd_sc_hd__buf_1
xbuf_trim1 trim1_l VSS VSS VDD VDD trim1_a sky130_fd_sc_hd__buf_1
xbuf_trim2 trim2_l VSS VSS VDD VDD trim2_a sky130_fd_sc_hd__buf_1
xbuf_trim3 trim3_l VSS VSS VDD VDD trim3_a sky130_fd_sc_hd__buf_1
xbuf_trim4 trim4_l VSS VSS VDD VDD trim4_a sky130_fd_sc_hd__buf_1
xbuf_cal_mode cal_mode_l VSS VSS VDD VDD cal_mode_a sky130_fd_sc_hd__buf_1
xbuf_hyst_en hyst_en_l VSS VSS VDD VDD hyst_en_a sky130_fd_sc_hd__buf_1
xbuf_hyst_force hyst_force_l VSS VSS VDD VDD hyst_force_a sky130_fd_sc_hd__buf_1
xbuf_cal_done cal_done_l VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1

* OUTPUT PORTS
* The TRIM pins carry the held code only while CAL_DONE is high, so the trials of
* a search, or a code left behind when the held-state check clears CAL_DONE, read
* as code 0 outside.
xgate_out0 trim0_a CAL_DONE VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__and2_1
xgate_out1 trim1_a CAL_DONE VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__and2_1
xgate_out2 trim2_a CAL_DONE VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__and2_1
xgate_out3 trim3_a CAL_DONE VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__and2_1
xgate_out4 trim4_a CAL_DONE VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__and2_1

.ends irotrip
