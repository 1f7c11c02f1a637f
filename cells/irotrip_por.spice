.subckt irotrip_por VDD VSS por_n

* SUPPLY MEMORY
* The detector runs from memory, which follows VDD down at once through the
* native diode but comes back only at the mirror's current. After a fast return
* the detector still sees the bottom of the dip for a few microseconds, but not
* for long: a decision that came tens of microseconds after the return would
* clear the part after the comparator had already released RST_N. While por_n
* is low the mirror gate is pulled to VSS, so memory is back at VDD before the
* release.
xfollow memory memory VDD VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, memory about 15 mV above a dip at ss_cold
xref_sink mirror VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of the detector sink, same corner spread
xref mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four times longer than each output
xsupply0 memory mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=4.26 ps=4.26 $ five short, wide outputs, about forty times the l=4 refill, so no decision comes late
xsupply1 memory mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=4.26 ps=4.26
xsupply2 memory mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=4.26 ps=4.26
xsupply3 memory mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=4.26 ps=4.26
xsupply4 memory mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=4.26 ps=4.26
xkick mirror delay_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the outputs fully on while por_n is low
xcmemory memory VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF against about 5 fF on sense

* LEVEL DETECTOR
* The pMOS bodies on memory sit in their own n-well. The hvt detector tracks the
* native sink over the corners within about 25 mV, so sense falls at 0.80 to 0.82 V
* of memory. The hysteresis in VDD is smaller than the leg gives, because memory
* sits a few millivolts below VDD except while por_n is low.
xdetect sense VSS memory memory sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equals the sink near 0.85 V
xhyst_leg hyst_mid VSS memory memory sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ doubles the pull-up while sense is high
xhyst_switch sense sense_n hyst_mid memory sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink sense VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ zero-VGS native, 0.03 to 1.5 nA over the corners, the cell current
xsense_p sense_n sense memory memory sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, to keep sense light; still 2 nA at 0.72 V at ss_cold
xsense_n sense_n sense VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, holds sense_n low from a low sense

* RELEASE DELAY
* delay is cleared as soon as sense falls, and charges through four hvt devices
* in series whose current grows steeply with the supply. A slow return therefore
* rises well past 0.95 V before the release, while a fast power-up is released
* within a few microseconds.
xclear delay sense_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt and wide, driven from memory only
xdelay_switch delay sense_n delay_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay0 delay_mid VSS delay_1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series set the delay with the capacitor
xdelay1 delay_1 VSS delay_2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2 delay_2 VSS delay_3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay3 delay_3 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay_follow delay delay VDD VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ takes delay down in a deep dip, where sense_n is too weak
xcdelay delay VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ to VSS, so a fast supply step does not lift delay

* OUTPUT
* The first stage switches near 0.65 V, below where delay is left by a dip to
* 0.9 V and above where it is left by a dip to 0.5 V or lower.
* After a fast fall to 0 V, delay_n is still low and memory is too low to run
* the detector, while xready_p barely conducts below 1 V at ss_cold. On the
* return the capacitor to VDD lifts delay_n with the supply, so por_n is pulled
* low from about 0.6 V up, and the kick refills memory.
xready_p delay_n delay VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against xready_n for the low threshold
xready_n delay_n delay VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcready VDD delay_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 40 fF, four times the gates on delay_n
xout_p por_n delay_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_n por_n delay_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpor_follow por_n por_n VDD VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdelay_follow, takes por_n down with the supply
xcpor por_n VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ keeps por_n low on a fast power-up

cwire_sense sense VSS 1f $ estimated wire load
cwire_memory memory VSS 2f $ estimated wire load
cwire_delay delay VSS 1f $ estimated wire load
cwire_por_n por_n VSS 2f $ estimated wire load

.ends irotrip_por
