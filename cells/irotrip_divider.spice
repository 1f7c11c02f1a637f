.subckt irotrip_divider VDD VSS tap

* DIODE STACK
* Each unit is w=520 l=0.75 in 130 fingers of 4 um. L=0.75 gives about 30 nA at 0.6 V per unit at tt,
* and the 390 um2 gate keeps the tap within 1 mV 3-sigma under the kit's Vth mismatch.
xunit_top mid mid VDD VDD sky130_fd_pr__pfet_01v8 w=520 l=0.75 nf=130 ad=75.4 as=76.56 pd=557.7 ps=566.28
xunit_mid tap tap mid mid sky130_fd_pr__pfet_01v8 w=520 l=0.75 nf=130 ad=75.4 as=76.56 pd=557.7 ps=566.28
xunit_bot VSS VSS tap tap sky130_fd_pr__pfet_01v8 w=520 l=0.75 nf=130 ad=75.4 as=76.56 pd=557.7 ps=566.28

* N-WELL TO SUBSTRATE
* The kit has no plain n-well diode, so the deep n-well junction model stands in for it. Area and
* perimeter are estimated from a 34.5 x 29.5 um well per unit.
xwell_top VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1020 perim=128
xwell_mid VSS mid sky130_fd_pr__model__parasitic__diode_ps2dn area=1020 perim=128
xwell_bot VSS tap sky130_fd_pr__model__parasitic__diode_ps2dn area=1020 perim=128

* BALANCING CAPACITORS
* xcap_tap was trimmed with the mux and the comparator on the tap. Every 5 fF of error leaves about
* 0.3 mV on the tap after a 150 mV supply step, which then decays over hundreds of microseconds at ss.
xcap_mid VDD mid sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ twice the middle well
xcap_tap VDD tap sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.7 $ half the lower well, plus the mux and comparator load

* WIRE LOADS
cwire_mid mid VSS 5f $ estimated wire load
cwire_tap tap VSS 5f $ estimated wire load

.ends irotrip_divider
