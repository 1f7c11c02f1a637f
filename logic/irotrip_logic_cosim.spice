.subckt irotrip_logic VDD VSS clk por_n en bias_ok good trim0 trim1 trim2 trim3 trim4
+ cal_mode hyst_en hyst_force cal_done

* INPUT BRIDGES
* One threshold at half of the lowest specified supply, so an input on its way
* between rails never reaches Icarus as unknown, and a buffer powered below
* 0.6 V reads as low (por_n then holds the logic in reset).
abridge_in [clk por_n bias_ok en good] [clk_d por_n_raw_d bias_ok_d en_d good_d] irotrip_logic_in
.model irotrip_logic_in adc_bridge in_low=0.6 in_high=0.6

* POWER-ON EDGE FOR ICARUS
* The kit's flops are cleared by the level of por_n, but Icarus starts every
* flop unknown and clears it only on a falling edge of por_n or on a clock edge
* while por_n is low. A deck whose clock starts late would keep the held code
* unknown, so por_n reaches Icarus high for the first nanosecond and then falls.
vstart start 0 pwl(0 1.8 1n 1.8 1.1n 0)
abridge_start [start] [start_d] irotrip_logic_in
astart [por_n_raw_d start_d] por_n_d irotrip_logic_or
.model irotrip_logic_or d_or(rise_delay=1e-12 fall_delay=1e-12)

* SEARCH LOGIC
* Icarus runs the .vvp once per ngspice session. In .op and .dc every output
* reads 0 V (the reset state), and an analysis after the first one in the
* same deck leaves every output stuck low with a mismatched-count warning.
* The vectors follow the port order of irotrip_ctrl, and d_cosim maps a bus
* MSB first, so trim4 leads the output vector.
alogic [clk_d por_n_d bias_ok_d en_d good_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d cal_mode_d hyst_en_d hyst_force_d cal_done_d]
+ irotrip_logic_ivl
.model irotrip_logic_ivl d_cosim simulation="ivlng" sim_args=["$ROOT/build/irotrip_ctrl.vvp"]

* OUTPUT BRIDGES
* An unknown output is driven to 0 V, the safe state of every output.
abridge_out [trim0_d trim1_d trim2_d trim3_d trim4_d cal_mode_d hyst_en_d hyst_force_d cal_done_d]
+ [trim0 trim1 trim2 trim3 trim4 cal_mode hyst_en hyst_force cal_done] irotrip_logic_out
.model irotrip_logic_out dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=2n t_fall=2n

.ends irotrip_logic
