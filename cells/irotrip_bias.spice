.subckt irotrip_bias VDD VSS vbp vbn bias_ok

* BETA MULTIPLIER
xp_diode vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit pMOS of the bias contract
xp_mirror vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy feeding the nMOS diode
xn_diode vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nMOS of the bias contract
xn_wide0 vbp vbn degen VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K = 8 units, weak inversion: unit current nUT ln(K) / R
xn_wide1 vbp vbn degen VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_wide2 vbp vbn degen VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_wide3 vbp vbn degen VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_wide4 vbp vbn degen VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_wide5 vbp vbn degen VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_wide6 vbp vbn degen VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_wide7 vbp vbn degen VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP HOLD
* Every bias unit's gate hangs on vbp, and the comparator switches some of them with its boost, whose
* channel charge kicked the unit current by 14% for 2 us. About 1.2 pF to VDD holds the gate voltage.
xcvbp VDD vbp sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* DEGENERATION RESISTOR
* One 978 um strip of 0.35 um res_xhigh_po, about 5.6 MOhm. It is kept as a single device because
* the kit model turns negative at hundreds of volts across a segment, and a chain of segments let
* the DC solver park the floating joints there (vbp at -0.68 V and 20 uA at ff_hot).
xres degen VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=978

* START-UP
* While the loop is dead, start is held high by leakage and by its capacitor
* to VDD, and the kick pulls vbp low. Once current flows, the vbn copy holds
* start at VSS and the kick is off.
xleak start VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state leakage pull-up, far below a unit current
xcstart VDD start sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 80 fF, lifts start on a supply ramp
xsense start vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick vbp start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SUPPLY QUALIFIER
* supply_low stays high until vbp has risen about 0.3 V off VSS, which happens
* once VDD clears the pMOS diode drop and the wide nMOS leave triode.
xlow_source0 low1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units in series, about 1/8 of a unit
xlow_source1 low2 vbp low1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_source2 low3 vbp low2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_source3 low4 vbp low3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_source4 low5 vbp low4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_source5 low6 vbp low5 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_source6 low7 vbp low6 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_source7 supply_low vbp low7 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_sense supply_low vbp VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ not lvt, whose leakage at vbp near 0 outruns the sources below 0.7 V

* BIAS_OK DETECTOR
xok_source detect vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_clear detect start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the unit source while start is high
xok_low detect supply_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the unit source while supply_low is high
xinv1p detect_n detect VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1n detect_n detect VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p bias_ok detect_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n bias_ok detect_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends irotrip_bias
