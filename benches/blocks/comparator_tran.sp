comparator tran: decision time for 1 mV and 10 mV of overdrive

* SUPPLIES
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* BIAS STAND-IN
xbias_dio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 10n

* INPUTS
* inp is the trip point found by a slow ramp in the first run, plus a step pattern that starts each
* test from 30 mV of opposite overdrive.
vref_src ref_src 0 0.54
rref_src ref_src inm 1meg
vin_base in_base 0 0.54
vin_step in_src in_base pwl(0 -30m 100u -30m 101u 1m 200u 1m 201u 30m 300u 30m 301u -1m 400u -1m 401u -30m 500u -30m 501u 10m 600u 10m 601u 30m 700u 30m 701u -10m 800u -10m)
rin_src in_src inp 1meg

* HYSTERESIS OFF THROUGH KIT BUFFERS
rhyst_in hyst_in 0 10k
xbuf_en hyst_in 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
xbuf_force hyst_in 0 0 vdd vdd hyst_force sky130_fd_sc_hd__buf_1
xbuf_cal hyst_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xcomparator vdd 0 vbp inp inm cal_mode hyst_en hyst_force good irotrip_comparator
xload_buf good 0 0 vdd vdd good_buf sky130_fd_sc_hd__buf_1
xload_nand good vdd vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__nand3_1

.control
save v(inp) v(inm) v(good) v(half)

* TRIP POINT
alter vin_step pwl = [ 0 -20m 2m 20m 4m -20m ]
tran 1u 4m
let diff = v(inp) - v(inm)
meas tran t_rise when v(good)=v(half) rise=1
meas tran t_fall when v(good)=v(half) fall=1
meas tran trip_rise find diff at=t_rise
meas tran trip_fall find diff at=t_fall
let trip = 0.54 + (trip_rise + trip_fall) / 2
alter vin_base dc = $&trip

* STEPS
alter vin_step pwl = [ 0 -30m 100u -30m 101u 1m 200u 1m 201u 30m 300u 30m 301u -1m 400u -1m 401u -30m 500u -30m 501u 10m 600u 10m 601u 30m 700u 30m 701u -10m 800u -10m ]
tran 0.1u 800u
meas tran t_res_rise when v(good)=v(half) rise=1 from=100u to=200u
meas tran t_res_fall when v(good)=v(half) fall=1 from=300u to=400u
meas tran t_del_rise when v(good)=v(half) rise=1 from=500u to=600u
meas tran t_del_fall when v(good)=v(half) fall=1 from=700u to=800u
let resolve_rise = 1e6 * (t_res_rise - 100.5u)
let resolve_fall = 1e6 * (t_res_fall - 300.5u)
let delay_rise = 1e6 * (t_del_rise - 500.5u)
let delay_fall = 1e6 * (t_del_fall - 700.5u)
let resolve = max(resolve_rise, resolve_fall)
let delay = max(delay_rise, delay_fall)
echo "resolve_rise_us = $&resolve_rise"
echo "resolve_fall_us = $&resolve_fall"
echo "resolve_us = $&resolve"
echo "delay_rise_us = $&delay_rise"
echo "delay_fall_us = $&delay_fall"
echo "delay_us = $&delay"
.endc
.end
