.subckt irotrip_comparator VDD VSS vbp inp inm cal_mode hyst_en hyst_force good

* TAIL
xtail_a tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtail_b tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xtail_c tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit

* BOOST
* Eight more units raise the tail to eleven for the search, so that one step of 0.45 mV resolves
* within 15 us at ss and 0 C. The pair, the mirror and the shunts stay in weak inversion, where the
* offset does not depend on the current.
xboost_0 boost vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_1 boost vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_2 boost vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_3 boost vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_4 boost vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_5 boost vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_6 boost vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_7 boost vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_sw tail boost_n boost VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOST SELECT
* The boost is on unless the comparator is in monitor mode (hyst_en high, hyst_force and cal_mode
* low). It then switches once, when hyst_force falls after the check, and not at the start of each
* search, because the tail moves by about 70 mV with it and couples into the reference through the
* pair's gates.
xen_inv_p hyst_en_n hyst_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_inv_n hyst_en_n hyst_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsel_pa sel_a cal_mode VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsel_pb sel_b hyst_force sel_a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsel_pc boost_n hyst_en_n sel_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsel_na boost_n cal_mode VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsel_nb boost_n hyst_force VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsel_nc boost_n hyst_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT PAIR
* Three identical devices a side, deep in weak inversion. Their n-well is tied to the tail so that
* both sides see the same body.
xpair_p1 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 54 um2 a side for offset
xpair_p2 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_p3 drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_m1 drain_m inm tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_m2 drain_m inm tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_m3 drain_m inm tail tail sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CASCODES AND SHUNTS
* The gates sit at VSS, which leaves the pair drains one source-gate voltage above ground and well
* below the tail. When out1 rises and its cascode leaves saturation, the shunt takes the pair
* current and holds drain_p within about 0.1 V. Each shunt takes about 1/16 of its side in normal
* operation, the same on both sides.
xcasc_p out1 VSS drain_p tail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_m dio VSS drain_m tail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshunt_p VSS VSS drain_p tail sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt_m VSS VSS drain_m tail sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR LOAD AND HYSTERESIS
* Both sides of the mirror are split the same way. Opening xhyst_sw removes the output's smaller
* part, so inp must exceed inm by about 10 mV before good rises again. The hysteresis is a ratio of
* currents and stays the same with the boost on, and no device on the inputs or the tail switches.
xload_dio dio dio VSS VSS sky130_fd_pr__nfet_01v8 w=4.06 l=12 ad=1.18 as=1.18 pd=8.7 ps=8.7 $ 60 um2 a side, the larger part of the offset
xload_dio_h dio dio VSS VSS sky130_fd_pr__nfet_01v8 w=0.94 l=12 ad=0.27 as=0.27 pd=2.46 ps=2.46
xload_out out1 dio VSS VSS sky130_fd_pr__nfet_01v8 w=4.06 l=12 ad=1.18 as=1.18 pd=8.7 ps=8.7
xload_out_h hyst_drain dio VSS VSS sky130_fd_pr__nfet_01v8 w=0.94 l=12 ad=0.27 as=0.27 pd=2.46 ps=2.46 $ width set in simulation for 10 mV
xhyst_sw out1 hyst_late_n hyst_drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* xhyst_sw drops its channel charge on out1 as it opens, against the decision that opened it, and
* can undo a slow decision. The dummy, driven the other way with half the channel, cancels it. The
* switch is driven one inverter after the dummy, so the dummy's charge comes first and helps the
* decision. Driven together, the switch's charge came first, and out1 dipped 60 mV in the middle of
* a slow falling decision at ss_cold.
xhyst_dummy out1 hyst_on out1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUT1 CLAMP
* While good is high, xclamp takes the m side's excess current before it reaches the mirror and holds
* out1 about 0.35 V below dio, so the mirror output stays out of deep triode and a falling decision
* starts there. It is off long before out1 reaches the second stage's threshold near dio, and carries
* no current at the trip.
xclamp drain_m dio out1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REGENERATIVE SECOND STAGE
* stage falls once xout_n sinks the pull-up and the latch current together, and the latch current
* then leaves, so the edge completes on its own however slowly out1 moves. The sources are narrow,
* because their channel charge moves vbp, and so the tail, at every edge.
xout_n stage out1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.5 ps=2.5 $ trips near dio, where the mirror output sees the diode's drain voltage
xout_p stage vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 12 nA at tt
xout_boost out_boost vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three times xout_p, so the threshold follows dio
xout_bsw stage boost_n out_boost VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_src latch vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 16 nA at tt
xlatch_boost latch_boost vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the falling threshold's current in step with the tail
xlatch_bsw latch boost_n latch_boost VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_sw stage stage_n latch VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstage_inv_p stage_n stage VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstage_inv_n stage_n stage VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgood_p good stage_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgood_n good stage_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS SENSE
* alive is high while a bias unit can push more than 5 nA through a pMOS with its gate on inm.
* The 5 nA sink is mirrored from a local copy of the bias, so the decision is a current comparison
* and needs no leakage reference. With vbp at VDD, or a supply too low for the pair, alive falls and
* stage, and with it good, is held low. xsense_leak wins when every current is gone, because the
* sink and the source then carry only their own off-currents.
* The replica sits in triode with its whole channel on inm, which is vref during the search, so it
* is kept at the kit's narrowest width. The boost adds inversion charge to the pair's gates, and the
* smaller replica gives that back, so the reference sees the same load as before. Its length of
* 0.4 um also gives back the drawing's wiring on inm. It lets good go at 1.07 to 1.30 V, about 0.1 V
* lower than at 0.8 um.
xsense_src stail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xsense_rep alive inm stail stail sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense_bias vbn_local vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
xsense_dio_a vbn_local vbn_local VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_dio_b vbn_local vbn_local VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_sink alive vbn_local VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the local bias
xsense_leak alive VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead_p dead alive VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdead_n dead alive VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdead_pull stage dead VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HYSTERESIS GATING
* hyst_on = hyst_force or (hyst_en and not good), taken from stage_n behind the regenerative stage.
* The stage_n devices sit at the output and the static inputs at the rails, so that in monitor mode
* the stacks' inner nodes are held at a rail. With the order reversed, aoi_n floated after each rising
* decision, and with 6 to 10 us time steps the trapezoidal rule threw it to 2.7 V and the gate back.
xaoi_pa hyst_on_n hyst_en aoi_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoi_pb hyst_on_n stage_n aoi_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoi_pc aoi_p hyst_force VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoi_na aoi_n hyst_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoi_nb hyst_on_n stage_n aoi_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoi_nc hyst_on_n hyst_force VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhyst_inv_p hyst_on hyst_on_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhyst_inv_n hyst_on hyst_on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhyst_late_p hyst_late_n hyst_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhyst_late_n hyst_late_n hyst_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends irotrip_comparator
