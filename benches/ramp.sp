irotrip ramp: power-up from 0 V in tramp with EN tied to VDD
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_cosim.spice
.param tramp=1m
.csparam run_end={tramp+700u}

* SUPPLY AND CHIP SIDE
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ren vdd en 100k
vclk clk_src 0 pulse(0 {vdd} 0 20n 20n 4.98u 10u)
rclk clk_src clk 1k
vcal cal_src 0 0.54
rcal cal_src vcal 10k

* MONITOR
.include dut.spice

* BIAS PROBE
* A copy of the bias unit device on vbp carries the unit current into an ammeter held at 0.6 V. The DC
* reference of this current is swept by measure.ramp in a second session of this same deck, since the
* logic in d_cosim serves one analysis a session.
xprobe probe_drain xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe probe_drain 0 0.6

.save v(vdd) v(rst_n) v(cal_done) i(vprobe)
.control
set wr_singlescale
set wr_vecnames
tran 0.1u $&run_end 0 5u
wrdata ramp_tran.data v(vdd) v(rst_n) v(cal_done) i(vprobe)
.endc
.end
