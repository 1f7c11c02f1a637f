.subckt irotrip_divider VDD VSS tap mid

* DIODE STACK
* Each unit is w=400 l=1.75 in 16 fingers of 25 um, about 2.3 nA at tt and 135 nA at ff_hot for the
* stack, which leaves the reference room inside the 500 nA that the whole monitor may draw at 1.95 V and
* 70 C. Wide fingers carry half the current per micron of narrow ones in this model, and they keep the
* extracted unit at 16 devices. The 700 um2 gate keeps the tap within 1 mV 3-sigma, and the units' own
* gate capacitance is a balanced capacitive divider that holds the tap when the comparator's input
* returns from VCAL.
xunit_top mid mid VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1.75 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22
xunit_mid tap tap mid mid sky130_fd_pr__pfet_01v8 w=400 l=1.75 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22
xunit_bot VSS VSS tap tap sky130_fd_pr__pfet_01v8 w=400 l=1.75 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22

* BALANCING CAPACITORS
* Each unit sits in its own n-well tied to its source, so the wells of mid and tap load them to the
* substrate (extracted from the layout). A capacitive divider with the resistive one's ratio needs twice
* the middle well on mid and half the lower well, plus the mux and comparator load, on tap. The top plates face mid and tap, so the
* bottom plates' capacitance to the substrate lands on VDD.
xcap_mid mid VDD sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcap_tap tap VDD sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2

.ends irotrip_divider
