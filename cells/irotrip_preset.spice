.subckt irotrip_preset VDD VSS mid tap cal_mode hyst_en

* CONTROL
* preset is high while cal_mode and hyst_en are both low: from power-up until the search takes the
* comparator, and again after a failed check. It is low through the search and in monitor mode.
xnor_p1 nor_stack cal_mode VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for low leakage
xnor_p2 preset hyst_en nor_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_n1 preset cal_mode VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_n2 preset hyst_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p preset_n preset VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n preset_n preset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STRING
* A fast power-up leaves the divider's nodes tens of millivolts off their thirds of VDD, through its
* capacitances and the comparator's input, and the diode stack's sub-nanoampere current at ss and 0 C
* takes milliseconds to pull them back. The string holds them at thirds of VDD instead, within 1 mV about
* 30 us after a 10 us ramp at ss_cold, and draws 125 to 210 nA over the corners while it does.
xsw_top top preset_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 mV drop at ss and 0 C, below 0.1 mV on the tap
xres_top top string_mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=500 $ about 2.9 MOhm, equal thirds
xres_mid string_mid string_tap VSS sky130_fd_pr__res_xhigh_po_0p35 l=500
xres_bot string_tap VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=500

* SWITCHES
* Complementary pairs of equal size, so that their channel charges largely cancel when preset falls.
xsw_mid_p mid preset_n string_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for low leakage
xsw_mid_n mid preset string_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_tap_p tap preset_n string_tap VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_tap_n tap preset string_tap VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_tap tap preset_n tap VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the nfet's gate, takes back its channel charge
xdummy_mid mid preset mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet's gate

* WIRE LOADS
cwire_mid mid VSS 2f $ estimated wire load
cwire_tap tap VSS 2f $ estimated wire load
cwire_preset preset VSS 1f $ estimated wire load
cwire_preset_n preset_n VSS 1f $ estimated wire load

.ends irotrip_preset
