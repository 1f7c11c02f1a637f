.include "$ROOT/build/irotrip_ctrl_routed.spice"

.subckt irotrip_logic VDD VSS clk por_n en bias_ok good trim0 trim1 trim2 trim3 trim4
+ cal_mode hyst_en hyst_force cal_done
xctrl VDD VSS clk por_n en bias_ok good trim0 trim1 trim2 trim3 trim4
+ cal_mode hyst_en hyst_force cal_done irotrip_ctrl_routed
.ends irotrip_logic
