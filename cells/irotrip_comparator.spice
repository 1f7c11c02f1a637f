.subckt irotrip_comparator VDD VSS vbp inp inm cal_mode hyst_en hyst_force good

* TAIL
xtail_a tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtail_b tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtail_c tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit

* INPUT PAIR
* Three identical devices a side, deep in weak inversion. Their n-well is tied to the tail so that
* both sides see the same body.
xpair_p1 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 54 um2 a side for offset
xpair_p2 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_p3 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_m1 drain_m inm tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_m2 drain_m inm tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_m3 drain_m inm tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* HYSTERESIS DEVICE
* A narrower fourth device on the inp side adds about a seventh to that side's current, so inp must
* exceed inm by n*UT*ln(1.14), about 10 mV, before good rises. Its width was set in simulation
* because the model gives narrow devices more current per micron.
xpair_h drain_p inp hsrc tail sky130_fd_pr__pfet_01v8 w=2.5 l=3 ad=0.73 as=0.73 pd=5.58 ps=5.58
xhyst_sw hsrc hyst_on_n tail tail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODES AND SHUNTS
* The gates sit at VSS, which leaves the pair drains one source-gate voltage above ground and well
* below the tail. The swing of out1 would otherwise reach the inp gates and kick the high-impedance
* tap by several millivolts at each decision. When out1 rises and its cascode leaves saturation,
* the shunt takes the pair current and holds drain_p within about 0.1 V. Each shunt takes about 1/16
* of its side in normal operation, the same on both sides.
xcasc_p out1 VSS drain_p tail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_m dio VSS drain_m tail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshunt_p VSS VSS drain_p tail sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt_m VSS VSS drain_m tail sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR LOAD
xload_dio dio dio VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset
xload_out out1 dio VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
xout_n good out1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 2/3 of the mirror density for 10 of 15 nA
xout_p good vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit

* BIAS SENSE
* alive is high while a bias unit can push more than 5 nA through a pMOS with its gate on inm.
* The 5 nA sink is mirrored from a local copy of the bias, so the decision is a current comparison
* and needs no leakage reference. With vbp at VDD, or a supply too low for the pair, alive falls and
* good is held low. xsense_leak wins when every current is gone, because the sink and the source
* then carry only their own off-currents.
* The replica sits in triode with its whole channel on inm, which is vref during the search, so it
* is kept narrow. At the pair's length it runs at six times the pair's current density and starves
* before the pair does.
xsense_src stail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xsense_rep alive inm stail stail sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate load on the reference
xsense_bias vbn_local vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xsense_dio_a vbn_local vbn_local VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_dio_b vbn_local vbn_local VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_sink alive vbn_local VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the local bias
xsense_leak alive VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead_p dead alive VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdead_n dead alive VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdead_pull good dead VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HYSTERESIS GATING
xgood_n_p good_n good VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgood_n_n good_n good VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoi_pa aoi_p hyst_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoi_pb aoi_p good_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoi_pc hyst_on_n hyst_force aoi_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoi_na hyst_on_n hyst_en aoi_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoi_nb aoi_n good_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoi_nc hyst_on_n hyst_force VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
cwire_tail tail VSS 3f $ estimated wire load
cwire_out1 out1 VSS 2f $ estimated wire load
cwire_good good VSS 3f $ estimated wire load

.ends irotrip_comparator
