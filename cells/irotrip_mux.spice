.subckt irotrip_mux VDD VSS tap vcal vref cal_mode inp inm

* SELECT INVERTER
xsel_p cal_mode_n cal_mode VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsel_n cal_mode_n cal_mode VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SWITCHES
xsw_cal inp cal_mode vcal VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long enough to keep leakage low
xsw_tap inp cal_mode_n tap VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw_ref inm VDD vref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always-on dummy

* WIRE LOADS
cwire_inp inp VSS 3f $ estimated wire load
cwire_inm inm VSS 3f $ estimated wire load

.ends irotrip_mux
