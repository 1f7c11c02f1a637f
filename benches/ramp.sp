irotrip ramp: power-up from 0 V in tramp with EN tied to VDD, search, then a return from 0 V
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_cells.spice
.include clock_ramp.spice
* Device bypass is off: with it, a dip to 0.85 V at ss_cold flipped the done flop of the kit cells,
* which held without it.
.options klu bypass=0
.param tramp=1m
.param tfall={tramp + 920u}
.csparam run_end={tramp + 920u + 10u + 50u + tramp + 200u}

* SUPPLY
* Power-up in tramp and one search. The supply then falls to 0 V in 10 us, rests
* there 50 us and comes back in tramp, with the held state left in the kit flops.
vsupply vdd 0 pwl(0 0 {tramp} {vdd} {tfall} {vdd} {tfall + 10u} 0 {tfall + 60u} 0 {tfall + 60u + tramp} {vdd}
+ {tfall + 260u + tramp} {vdd})

* CHIP SIDE
* The clock's PWL runs long enough for a repeated search after the 1 ms ramp.
* It is cut in a low phase 903 us after the ramp, room for a search and one
* repeat, since every cycle of the kit cells costs seconds, and stays stopped
* through the return.
xclock clock_run irotrip_clock
bclock clk_src 0 v = v(clock_run) * u({tramp + 903u} - time)
rclk clk_src clk 1k
ren vdd en 100k
vcal cal_src 0 0.54
rcal cal_src vcal 10k

* MONITOR
.include dut.spice

* BIAS PROBE
* A copy of the bias unit device on vbp carries the unit current into an ammeter held at 0.6 V. The DC
* reference of this current is swept by measure.ramp in a second session of this same deck.
xprobe probe_drain xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe probe_drain 0 0.6

.save v(vdd) v(rst_n) v(cal_done) i(vprobe)
.control
set wr_singlescale
set wr_vecnames
tran 0.1u $&run_end 0 2u
wrdata ramp_tran.data v(vdd) v(rst_n) v(cal_done) i(vprobe)
.endc
.end
