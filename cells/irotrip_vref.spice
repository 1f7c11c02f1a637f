.subckt irotrip_vref VDD VSS trim0 trim1 trim2 trim3 trim4 cal_mode vref

* TRIM COMPLEMENTS
xinvp0 trim0_n trim0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for low leakage
xinvn0 trim0_n trim0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for low leakage
xinvp1 trim1_n trim1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn1 trim1_n trim1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 trim2_n trim2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn2 trim2_n trim2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 trim3_n trim3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn3 trim3_n trim3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 trim4_n trim4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn4 trim4_n trim4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TOP DEVICE, FIXED UNITS
* Every unit is the same instance so the trim weights stay exactly binary. The natives
* carry most of the capacitance on vref, which sets the settling time at ss and 0 C, so
* they are kept short and narrow.
xtop0 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ zero VGS native, 1.3 um is the shortest that keeps the line change inside 1 mV
xtop1 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop2 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop3 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop5 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop6 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop7 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop8 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop9 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop10 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop11 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop12 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop13 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop14 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop15 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop16 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop17 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop18 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop19 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18

* TOP DEVICE, SWITCHED UNITS
* The switch sits in the source, so an open group only lets its own source
* float a little above vref and never dumps drain charge into the output.
xtopsw0 tops0 trim0 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small junction on vref
xtop0_0 VDD vref tops0 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtopsw1 tops1 trim1 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop1_0 VDD vref tops1 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop1_1 VDD vref tops1 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtopsw2 tops2 trim2 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop2_0 VDD vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop2_1 VDD vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop2_2 VDD vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop2_3 VDD vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtopsw3 tops3 trim3 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop3_0 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop3_1 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop3_2 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop3_3 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop3_4 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop3_5 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop3_6 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop3_7 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtopsw4 tops4 trim4 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop4_0 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_1 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_2 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_3 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_4 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_5 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_6 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_7 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_8 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_9 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_10 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_11 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_12 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_13 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_14 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtop4_15 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.8 l=1.3 ad=0.522 as=0.522 pd=4.18 ps=4.18

* BOTTOM DEVICE, FIXED UNITS
* Each unit is two pMOS in series with gates and drain at VSS. The stack halves
* the unit strength, so bottom and top counts match at the zero-TC ratio.
xbot0a bot0m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ short channel sets the zero-TC level near 0.54 V
xbot0b VSS VSS bot0m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot1a bot1m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot1b VSS VSS bot1m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot2a bot2m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot2b VSS VSS bot2m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3a bot3m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3b VSS VSS bot3m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4a bot4m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4b VSS VSS bot4m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot5a bot5m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot5b VSS VSS bot5m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot6a bot6m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot6b VSS VSS bot6m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot7a bot7m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot7b VSS VSS bot7m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot8a bot8m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot8b VSS VSS bot8m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot9a bot9m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot9b VSS VSS bot9m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot10a bot10m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot10b VSS VSS bot10m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot11a bot11m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot11b VSS VSS bot11m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot12a bot12m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot12b VSS VSS bot12m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot13a bot13m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot13b VSS VSS bot13m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot14a bot14m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot14b VSS VSS bot14m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot15a bot15m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot15b VSS VSS bot15m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot16a bot16m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot16b VSS VSS bot16m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot17a bot17m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot17b VSS VSS bot17m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot18a bot18m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot18b VSS VSS bot18m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot19a bot19m VSS vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot19b VSS VSS bot19m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* BOTTOM DEVICE, SWITCHED UNITS
* A group conducts while its bit is low.
xbotsw0 vref trim0_n bots0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot0_0a bot0_0m VSS bots0 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot0_0b VSS VSS bot0_0m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbotsw1 vref trim1_n bots1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot1_0a bot1_0m VSS bots1 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot1_0b VSS VSS bot1_0m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot1_1a bot1_1m VSS bots1 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot1_1b VSS VSS bot1_1m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbotsw2 vref trim2_n bots2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot2_0a bot2_0m VSS bots2 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot2_0b VSS VSS bot2_0m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot2_1a bot2_1m VSS bots2 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot2_1b VSS VSS bot2_1m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot2_2a bot2_2m VSS bots2 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot2_2b VSS VSS bot2_2m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot2_3a bot2_3m VSS bots2 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot2_3b VSS VSS bot2_3m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbotsw3 vref trim3_n bots3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot3_0a bot3_0m VSS bots3 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_0b VSS VSS bot3_0m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_1a bot3_1m VSS bots3 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_1b VSS VSS bot3_1m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_2a bot3_2m VSS bots3 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_2b VSS VSS bot3_2m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_3a bot3_3m VSS bots3 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_3b VSS VSS bot3_3m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_4a bot3_4m VSS bots3 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_4b VSS VSS bot3_4m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_5a bot3_5m VSS bots3 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_5b VSS VSS bot3_5m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_6a bot3_6m VSS bots3 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_6b VSS VSS bot3_6m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_7a bot3_7m VSS bots3 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot3_7b VSS VSS bot3_7m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbotsw4 vref trim4_n bots4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot4_0a bot4_0m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_0b VSS VSS bot4_0m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_1a bot4_1m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_1b VSS VSS bot4_1m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_2a bot4_2m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_2b VSS VSS bot4_2m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_3a bot4_3m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_3b VSS VSS bot4_3m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_4a bot4_4m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_4b VSS VSS bot4_4m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_5a bot4_5m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_5b VSS VSS bot4_5m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_6a bot4_6m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_6b VSS VSS bot4_6m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_7a bot4_7m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_7b VSS VSS bot4_7m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_8a bot4_8m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_8b VSS VSS bot4_8m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_9a bot4_9m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_9b VSS VSS bot4_9m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_10a bot4_10m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_10b VSS VSS bot4_10m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_11a bot4_11m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_11b VSS VSS bot4_11m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_12a bot4_12m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_12b VSS VSS bot4_12m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_13a bot4_13m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_13b VSS VSS bot4_13m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_14a bot4_14m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_14b VSS VSS bot4_14m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_15a bot4_15m VSS bots4 vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbot4_15b VSS VSS bot4_15m vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* HALF-STEP UNIT
* One more bottom unit while cal_mode is high lowers vref by about half a step.
xhalfsw vref cal_mode halfs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalfa halfm VSS halfs vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xhalfb VSS VSS halfm vref sky130_fd_pr__pfet_01v8 w=0.55 l=0.47 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

.ends irotrip_vref
