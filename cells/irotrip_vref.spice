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
* Every top unit is the same zero-VGS native, so the top weights stay exactly binary.
xtop0 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.3 um is the shortest that keeps the line change inside 1 mV
xtop1 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop2 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop3 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop5 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop6 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop7 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop8 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop9 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop10 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop11 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop12 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop13 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop14 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop15 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop16 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop17 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop18 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop19 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop20 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop21 VDD vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOP DEVICE, SWITCHED UNITS
* The switch sits in the source, so an open group never dumps drain charge into the
* output. Its source floats about 0.25 V above vref as its natives run down.
xtopsw0 tops0 trim0 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum length, least channel charge at each code change
xtop0_0 VDD vref tops0 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopsw1 tops1 trim1 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop1_0 VDD vref tops1 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop1_1 VDD vref tops1 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopsw2 tops2 trim2 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop2_0 VDD vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop2_1 VDD vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop2_2 VDD vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop2_3 VDD vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopsw3 tops3 trim3 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop3_0 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop3_1 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop3_2 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop3_3 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop3_4 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop3_5 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop3_6 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop3_7 VDD vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopsw4 tops4 trim4 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop4_0 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_1 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_2 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_3 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_4 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_5 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_6 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_7 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_8 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_9 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_10 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_11 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_12 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_13 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_14 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop4_15 VDD vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=2.0 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOTTOM DEVICE, FIXED UNITS
* Wide single pMOS. The narrow-width effect of the kit gives them about 70 times more
* current at 70 C than at 0 C, against about 30 times for the narrow switched stacks, so
* the switched share shrinks as the temperature rises and the trim offsets stay nearly
* constant from 0 to 70 C.
xbotf0 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.48 of a switched stack at 27 C
xbotf1 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf2 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf3 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf4 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf5 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf6 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf7 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf8 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf9 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf10 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf11 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf12 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf13 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf14 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf15 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf16 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf17 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf18 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf19 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf20 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf21 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf22 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf23 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf24 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf25 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf26 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf27 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf28 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbotf29 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=1.0 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOTTOM DEVICE, SWITCHED UNITS
* Each unit is three narrow pMOS in series with gates at VSS, about as strong as a top
* unit. A group conducts while its bit is low. Its switch sits at the VSS end, so an open
* group floats up to vref with its top device still on vref, and its switch gate never
* couples into the output. The open switch sees VGS = 0 with up to vref across it, so a
* thick-oxide device keeps its leakage far below a unit current at 70 C.
xbotsw0 botd0 trim0_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ thick oxide for low leakage at VGS = 0
xbot0_0a xbot0_0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ narrow and short for a low temperature coefficient
xbot0_0b xbot0_0m2 VSS xbot0_0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot0_0c botd0 VSS xbot0_0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbotsw1 botd1 trim1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot1_0a xbot1_0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_0b xbot1_0m2 VSS xbot1_0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_0c botd1 VSS xbot1_0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_1a xbot1_1m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_1b xbot1_1m2 VSS xbot1_1m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_1c botd1 VSS xbot1_1m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbotsw2 botd2 trim2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot2_0a xbot2_0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_0b xbot2_0m2 VSS xbot2_0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_0c botd2 VSS xbot2_0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_1a xbot2_1m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_1b xbot2_1m2 VSS xbot2_1m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_1c botd2 VSS xbot2_1m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_2a xbot2_2m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_2b xbot2_2m2 VSS xbot2_2m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_2c botd2 VSS xbot2_2m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_3a xbot2_3m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_3b xbot2_3m2 VSS xbot2_3m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_3c botd2 VSS xbot2_3m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbotsw3 botd3 trim3_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot3_0a xbot3_0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_0b xbot3_0m2 VSS xbot3_0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_0c botd3 VSS xbot3_0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_1a xbot3_1m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_1b xbot3_1m2 VSS xbot3_1m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_1c botd3 VSS xbot3_1m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_2a xbot3_2m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_2b xbot3_2m2 VSS xbot3_2m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_2c botd3 VSS xbot3_2m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_3a xbot3_3m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_3b xbot3_3m2 VSS xbot3_3m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_3c botd3 VSS xbot3_3m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_4a xbot3_4m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_4b xbot3_4m2 VSS xbot3_4m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_4c botd3 VSS xbot3_4m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_5a xbot3_5m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_5b xbot3_5m2 VSS xbot3_5m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_5c botd3 VSS xbot3_5m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_6a xbot3_6m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_6b xbot3_6m2 VSS xbot3_6m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_6c botd3 VSS xbot3_6m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_7a xbot3_7m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_7b xbot3_7m2 VSS xbot3_7m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_7c botd3 VSS xbot3_7m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbotsw4 botd4 trim4_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot4_0a xbot4_0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_0b xbot4_0m2 VSS xbot4_0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_0c botd4 VSS xbot4_0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_1a xbot4_1m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_1b xbot4_1m2 VSS xbot4_1m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_1c botd4 VSS xbot4_1m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_2a xbot4_2m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_2b xbot4_2m2 VSS xbot4_2m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_2c botd4 VSS xbot4_2m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_3a xbot4_3m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_3b xbot4_3m2 VSS xbot4_3m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_3c botd4 VSS xbot4_3m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_4a xbot4_4m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_4b xbot4_4m2 VSS xbot4_4m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_4c botd4 VSS xbot4_4m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_5a xbot4_5m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_5b xbot4_5m2 VSS xbot4_5m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_5c botd4 VSS xbot4_5m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_6a xbot4_6m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_6b xbot4_6m2 VSS xbot4_6m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_6c botd4 VSS xbot4_6m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_7a xbot4_7m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_7b xbot4_7m2 VSS xbot4_7m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_7c botd4 VSS xbot4_7m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_8a xbot4_8m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_8b xbot4_8m2 VSS xbot4_8m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_8c botd4 VSS xbot4_8m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_9a xbot4_9m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_9b xbot4_9m2 VSS xbot4_9m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_9c botd4 VSS xbot4_9m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_10a xbot4_10m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_10b xbot4_10m2 VSS xbot4_10m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_10c botd4 VSS xbot4_10m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_11a xbot4_11m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_11b xbot4_11m2 VSS xbot4_11m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_11c botd4 VSS xbot4_11m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_12a xbot4_12m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_12b xbot4_12m2 VSS xbot4_12m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_12c botd4 VSS xbot4_12m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_13a xbot4_13m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_13b xbot4_13m2 VSS xbot4_13m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_13c botd4 VSS xbot4_13m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_14a xbot4_14m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_14b xbot4_14m2 VSS xbot4_14m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_14c botd4 VSS xbot4_14m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_15a xbot4_15m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_15b xbot4_15m2 VSS xbot4_15m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_15c botd4 VSS xbot4_15m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.42 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* HALF-STEP UNIT
* One more bottom unit while cal_mode is high lowers vref by about half a step. It is two
* strings of six, four times the area of a switched unit, so that its own mismatch stays
* small against the trip budget.
xhalfsw halfd cal_mode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf0a xhalf0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 0.43 um sets the drop to half the local step
xhalf0b xhalf0m2 VSS xhalf0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf0c xhalf0m3 VSS xhalf0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf0d xhalf0m4 VSS xhalf0m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf0e xhalf0m5 VSS xhalf0m4 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf0f halfd VSS xhalf0m5 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1a xhalf1m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1b xhalf1m2 VSS xhalf1m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1c xhalf1m3 VSS xhalf1m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1d xhalf1m4 VSS xhalf1m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1e xhalf1m5 VSS xhalf1m4 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1f halfd VSS xhalf1m5 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.43 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

.ends irotrip_vref
