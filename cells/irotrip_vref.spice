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

* CASCODE
* The drains of every top unit sit on top_drain, which the cascode holds about 0.3 V above
* vref whatever the supply, so the natives can be short without breaking the line row. Its gate
* rides one pMOS source-gate voltage above vref, fed by two more natives whose small current
* joins the reference current.
xshift_feed0 VDD cascode_gate cascode_gate VSS sky130_fd_pr__nfet_05v0_nvt w=1.9 l=1.1 ad=0.551 as=0.551 pd=4.38 ps=4.38
xshift_feed1 VDD cascode_gate cascode_gate VSS sky130_fd_pr__nfet_05v0_nvt w=1.9 l=1.1 ad=0.551 as=0.551 pd=4.38 ps=4.38
xshift0 vref vref cascode_gate cascode_gate sky130_fd_pr__pfet_01v8 w=1 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.4 V of level shift
xshift1 vref vref cascode_gate cascode_gate sky130_fd_pr__pfet_01v8 w=1 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift2 vref vref cascode_gate cascode_gate sky130_fd_pr__pfet_01v8 w=1 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift3 vref vref cascode_gate cascode_gate sky130_fd_pr__pfet_01v8 w=1 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift4 vref vref cascode_gate cascode_gate sky130_fd_pr__pfet_01v8 w=1 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift5 vref vref cascode_gate cascode_gate sky130_fd_pr__pfet_01v8 w=1 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode VDD cascode_gate top_drain VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes every top current about 0.13 V below its gate

* TOP DEVICE, FIXED UNITS
* Together about 23 switched units, which sets the lowest steps of the trim.
xtop0 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop1 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop2 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop3 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop4 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop5 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop6 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop7 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop8 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop9 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop10 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop11 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop12 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop13 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop14 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop15 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop16 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop17 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop18 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop19 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop20 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop21 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop22 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
xtop23 top_drain vref vref VSS sky130_fd_pr__nfet_05v0_nvt w=1.87 l=1.1 ad=0.5423 as=0.5423 pd=4.32 ps=4.32

* TOP DEVICE, SWITCHED UNITS
* Every switched unit is the same zero-VGS native, so the top weights stay exactly binary.
* The switch sits in the source, so an open group never dumps drain charge into the
* output. Its source floats up to about 0.25 V above vref as its natives run down.
xtopsw0 tops0 trim0 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum length, least channel charge at each code change
xtop0_0 top_drain vref tops0 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ 2.1 um2 of gate for matching, 1.1 um for current per area
xtopsw1 tops1 trim1 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop1_0 top_drain vref tops1 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop1_1 top_drain vref tops1 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtopsw2 tops2 trim2 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop2_0 top_drain vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop2_1 top_drain vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop2_2 top_drain vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop2_3 top_drain vref tops2 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtopsw3 tops3 trim3 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop3_0 top_drain vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop3_1 top_drain vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop3_2 top_drain vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop3_3 top_drain vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop3_4 top_drain vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop3_5 top_drain vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop3_6 top_drain vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop3_7 top_drain vref tops3 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtopsw4 tops4 trim4 vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop4_0 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_1 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_2 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_3 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_4 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_5 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_6 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_7 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_8 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_9 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_10 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_11 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_12 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_13 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_14 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtop4_15 top_drain vref tops4 VSS sky130_fd_pr__nfet_05v0_nvt w=1.92 l=1.1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42

* BOTTOM DEVICE, FIXED UNITS
* Wide single pMOS. The narrow-width effect of the kit gives them about 65 times more
* current at 70 C than at 0 C, against about 26 times for the narrow switched stacks, so
* the switched share shrinks as the temperature rises and the trim offsets stay nearly
* constant from 0 to 70 C.
xbotf0 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=2.9 l=0.35 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ about 1.9 switched units at 27 C
xbotf1 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=2.9 l=0.35 ad=0.841 as=0.841 pd=6.38 ps=6.38
xbotf2 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=2.9 l=0.35 ad=0.841 as=0.841 pd=6.38 ps=6.38
xbotf3 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=2.9 l=0.35 ad=0.841 as=0.841 pd=6.38 ps=6.38
xbotf4 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=2.9 l=0.35 ad=0.841 as=0.841 pd=6.38 ps=6.38
xbotf5 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=2.9 l=0.35 ad=0.841 as=0.841 pd=6.38 ps=6.38
xbotf6 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=2.9 l=0.35 ad=0.841 as=0.841 pd=6.38 ps=6.38
xbotf7 VSS VSS vref vref sky130_fd_pr__pfet_01v8 w=2.9 l=0.35 ad=0.841 as=0.841 pd=6.38 ps=6.38

* BOTTOM DEVICE, SWITCHED UNITS
* Each unit is four short narrow pMOS in series with gates at VSS, as strong as a top unit
* with 0.64 um2 of gate for matching. A group conducts while its bit is low. Its switch
* sits at the VSS end, so an open group floats up to vref with its top device still on
* vref, and its switch gate never couples into the output. The open switch sees VGS = 0
* with up to vref across it, so a thick-oxide device keeps its leakage far below a unit
* current at 70 C.
xbotsw0 botd0 trim0_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ thick oxide for low leakage at VGS = 0
xbot0_0a xbot0_0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ short for a low temperature coefficient
xbot0_0b xbot0_0m2 VSS xbot0_0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot0_0c xbot0_0m3 VSS xbot0_0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot0_0d botd0 VSS xbot0_0m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbotsw1 botd1 trim1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot1_0a xbot1_0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_0b xbot1_0m2 VSS xbot1_0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_0c xbot1_0m3 VSS xbot1_0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_0d botd1 VSS xbot1_0m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_1a xbot1_1m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_1b xbot1_1m2 VSS xbot1_1m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_1c xbot1_1m3 VSS xbot1_1m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot1_1d botd1 VSS xbot1_1m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbotsw2 botd2 trim2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot2_0a xbot2_0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_0b xbot2_0m2 VSS xbot2_0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_0c xbot2_0m3 VSS xbot2_0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_0d botd2 VSS xbot2_0m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_1a xbot2_1m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_1b xbot2_1m2 VSS xbot2_1m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_1c xbot2_1m3 VSS xbot2_1m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_1d botd2 VSS xbot2_1m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_2a xbot2_2m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_2b xbot2_2m2 VSS xbot2_2m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_2c xbot2_2m3 VSS xbot2_2m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_2d botd2 VSS xbot2_2m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_3a xbot2_3m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_3b xbot2_3m2 VSS xbot2_3m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_3c xbot2_3m3 VSS xbot2_3m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot2_3d botd2 VSS xbot2_3m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbotsw3 botd3 trim3_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot3_0a xbot3_0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_0b xbot3_0m2 VSS xbot3_0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_0c xbot3_0m3 VSS xbot3_0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_0d botd3 VSS xbot3_0m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_1a xbot3_1m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_1b xbot3_1m2 VSS xbot3_1m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_1c xbot3_1m3 VSS xbot3_1m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_1d botd3 VSS xbot3_1m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_2a xbot3_2m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_2b xbot3_2m2 VSS xbot3_2m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_2c xbot3_2m3 VSS xbot3_2m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_2d botd3 VSS xbot3_2m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_3a xbot3_3m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_3b xbot3_3m2 VSS xbot3_3m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_3c xbot3_3m3 VSS xbot3_3m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_3d botd3 VSS xbot3_3m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_4a xbot3_4m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_4b xbot3_4m2 VSS xbot3_4m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_4c xbot3_4m3 VSS xbot3_4m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_4d botd3 VSS xbot3_4m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_5a xbot3_5m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_5b xbot3_5m2 VSS xbot3_5m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_5c xbot3_5m3 VSS xbot3_5m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_5d botd3 VSS xbot3_5m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_6a xbot3_6m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_6b xbot3_6m2 VSS xbot3_6m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_6c xbot3_6m3 VSS xbot3_6m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_6d botd3 VSS xbot3_6m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_7a xbot3_7m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_7b xbot3_7m2 VSS xbot3_7m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_7c xbot3_7m3 VSS xbot3_7m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot3_7d botd3 VSS xbot3_7m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbotsw4 botd4 trim4_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbot4_0a xbot4_0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_0b xbot4_0m2 VSS xbot4_0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_0c xbot4_0m3 VSS xbot4_0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_0d botd4 VSS xbot4_0m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_1a xbot4_1m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_1b xbot4_1m2 VSS xbot4_1m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_1c xbot4_1m3 VSS xbot4_1m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_1d botd4 VSS xbot4_1m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_2a xbot4_2m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_2b xbot4_2m2 VSS xbot4_2m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_2c xbot4_2m3 VSS xbot4_2m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_2d botd4 VSS xbot4_2m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_3a xbot4_3m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_3b xbot4_3m2 VSS xbot4_3m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_3c xbot4_3m3 VSS xbot4_3m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_3d botd4 VSS xbot4_3m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_4a xbot4_4m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_4b xbot4_4m2 VSS xbot4_4m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_4c xbot4_4m3 VSS xbot4_4m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_4d botd4 VSS xbot4_4m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_5a xbot4_5m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_5b xbot4_5m2 VSS xbot4_5m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_5c xbot4_5m3 VSS xbot4_5m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_5d botd4 VSS xbot4_5m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_6a xbot4_6m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_6b xbot4_6m2 VSS xbot4_6m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_6c xbot4_6m3 VSS xbot4_6m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_6d botd4 VSS xbot4_6m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_7a xbot4_7m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_7b xbot4_7m2 VSS xbot4_7m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_7c xbot4_7m3 VSS xbot4_7m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_7d botd4 VSS xbot4_7m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_8a xbot4_8m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_8b xbot4_8m2 VSS xbot4_8m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_8c xbot4_8m3 VSS xbot4_8m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_8d botd4 VSS xbot4_8m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_9a xbot4_9m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_9b xbot4_9m2 VSS xbot4_9m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_9c xbot4_9m3 VSS xbot4_9m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_9d botd4 VSS xbot4_9m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_10a xbot4_10m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_10b xbot4_10m2 VSS xbot4_10m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_10c xbot4_10m3 VSS xbot4_10m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_10d botd4 VSS xbot4_10m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_11a xbot4_11m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_11b xbot4_11m2 VSS xbot4_11m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_11c xbot4_11m3 VSS xbot4_11m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_11d botd4 VSS xbot4_11m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_12a xbot4_12m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_12b xbot4_12m2 VSS xbot4_12m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_12c xbot4_12m3 VSS xbot4_12m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_12d botd4 VSS xbot4_12m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_13a xbot4_13m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_13b xbot4_13m2 VSS xbot4_13m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_13c xbot4_13m3 VSS xbot4_13m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_13d botd4 VSS xbot4_13m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_14a xbot4_14m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_14b xbot4_14m2 VSS xbot4_14m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_14c xbot4_14m3 VSS xbot4_14m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_14d botd4 VSS xbot4_14m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_15a xbot4_15m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_15b xbot4_15m2 VSS xbot4_15m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_15c xbot4_15m3 VSS xbot4_15m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xbot4_15d botd4 VSS xbot4_15m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.355 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* HALF-STEP UNIT
* One more bottom unit while cal_mode is high lowers vref by about half a step. It is two
* strings of eight, four times the area of a switched unit, so that its own mismatch stays
* small against the trip budget.
xhalfsw halfd cal_mode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf0a xhalf0m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 0.365 um sets the drop to half the local step
xhalf0b xhalf0m2 VSS xhalf0m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf0c xhalf0m3 VSS xhalf0m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf0d xhalf0m4 VSS xhalf0m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf0e xhalf0m5 VSS xhalf0m4 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf0f xhalf0m6 VSS xhalf0m5 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf0g xhalf0m7 VSS xhalf0m6 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf0h halfd VSS xhalf0m7 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1a xhalf1m1 VSS vref vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1b xhalf1m2 VSS xhalf1m1 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1c xhalf1m3 VSS xhalf1m2 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1d xhalf1m4 VSS xhalf1m3 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1e xhalf1m5 VSS xhalf1m4 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1f xhalf1m6 VSS xhalf1m5 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1g xhalf1m7 VSS xhalf1m6 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhalf1h halfd VSS xhalf1m7 vref sky130_fd_pr__pfet_01v8 w=0.45 l=0.365 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

.ends irotrip_vref
