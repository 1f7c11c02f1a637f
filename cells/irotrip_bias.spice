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

* DEGENERATION RESISTOR
* 6 x 163 um of 0.35 um res_xhigh_po, about 5.6 MOhm in all.
xres0 degen res1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=163
xres1 res1 res2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=163
xres2 res2 res3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=163
xres3 res3 res4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=163
xres4 res4 res5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=163
xres5 res5 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=163

* START-UP
* While the loop is dead, start is held high by leakage and by its capacitor
* to VDD, and the kick pulls vbp low. Once current flows, the vbn copy holds
* start at VSS and the kick is off.
xleak start VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-state leakage pull-up, far below a unit current
xcstart VDD start sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 80 fF, lifts start on a supply ramp
xsense start vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick vbp start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS_OK DETECTOR
xok_source detect vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_clear detect start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the unit source while start is high
xinv1p detect_n detect VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1n detect_n detect VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p bias_ok detect_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n bias_ok detect_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends irotrip_bias
