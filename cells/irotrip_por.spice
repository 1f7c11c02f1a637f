.subckt irotrip_por VDD VSS por_n

* LEVEL DETECTOR
* The detector pMOS, gate on VSS, takes sense high once it outruns the native
* sink. Both move the same way over the corners, so the level stays near 0.75 V.
xdetect sense VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the rising level against the sink
xhyst_leg hyst_mid VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four detectors in parallel, about 0.1 V of hysteresis
xhyst_switch sense sense_n hyst_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink sense VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ zero-VGS native, 0.03 to 1.5 nA over the corners, the cell current
xcsense sense VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ keeps sense low on a fast power-up
xsense_p sense_n sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, so sense_n is high from 0.3 V up; long for its leakage at ff_hot
xsense_n sense_n sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SUPPLY MEMORY
* memory sits at VDD while the supply is up. When the supply falls faster than
* the detector can follow, the native diode takes memory down with it, so a
* deep dip leaves memory low however short the detector's reply.
xcharge0 charge1 sense_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, slow enough that lost rises first after a deep dip
xcharge1 charge2 sense_n charge1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcharge2 memory sense_n charge2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear memory sense_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, outruns the follower's zero-VGS current at low supply
xfollow memory memory VDD VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native diode to VDD
xcmemory memory VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* MEMORY READ
* The threshold is about 0.62 V at every corner. A dip to 0.9 V leaves memory
* well above it and a dip to 0.3 V well below it.
xread_p lost memory VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xread_n lost memory VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclost VDD lost sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ takes lost up with a fast power-up
xlost_p lost_n lost VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlost_n lost_n lost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RELEASE DELAY
* hold rises at once and falls on a zero-VGS native, so por_n stays low for
* 1 to 30 us after the supply is back, and the logic is cleared at full supply.
xhold_p hold lost_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt for a fast power-up, long for its leakage
xhold_switch hold lost_n hold_sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_sink hold_sink VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the delay, no current once hold is low
xchold hold VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ to VSS, so a fast supply step does not lift hold

* OUTPUT
xout_p por_n hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_n por_n hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpor por_n VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ keeps por_n low on a fast power-up

cwire_sense sense VSS 1f $ estimated wire load
cwire_memory memory VSS 2f $ estimated wire load
cwire_hold hold VSS 1f $ estimated wire load
cwire_por_n por_n VSS 2f $ estimated wire load

.ends irotrip_por
