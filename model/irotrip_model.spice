* irotrip top level, Verilog-A model
* The same ports and logic as top/irotrip.spice. The deck loads build/irotrip.osdi with pre_osdi and
* sets the parameters on the model card irotrip_core.

.subckt irotrip VDD VSS VCAL CLK EN RST_N CAL_DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* ANALOG CORE
ncore VDD VSS VCAL EN CAL_DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cal_mode hyst_en hyst_force
+ por_n bias_ok good RST_N tap vref inp inm irotrip_core

* LOGIC
xlogic VDD VSS CLK por_n EN bias_ok good TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ cal_mode hyst_en hyst_force CAL_DONE irotrip_logic

.ends irotrip
