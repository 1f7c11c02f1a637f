comparator tran: decision time for one trim step in the search and for 10 mV in monitor mode

* SUPPLIES
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* BIAS
xbias vdd 0 vbp vbn bias_ok irotrip_bias
xload_bias_ok bias_ok 0 0 vdd vdd bias_ok_buf sky130_fd_sc_hd__buf_1

* INPUTS
* A slow ramp finds the trips of each mode first. Each test then starts from 30 mV of the opposite
* sign and steps to its overdrive beyond the trip.
vref_src ref_src 0 0.54
rref_src ref_src inm 1meg
vin_base in_base 0 0.54
vin_step in_src in_base pwl(0 -20m 2m 20m 4m -20m)
rin_src in_src inp 1meg

* CONTROLS THROUGH KIT BUFFERS
* The search (cal_mode high) first, then monitor mode (hyst_en high).
vcal_src cal_src 0 {vdd}
ven_src en_src 0 0
rcal cal_src cal_in 10k
ren en_src en_in 10k
rforce force_in 0 10k
xbuf_cal cal_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1
xbuf_en en_in 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
xbuf_force force_in 0 0 vdd vdd hyst_force sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xcomparator vdd 0 vbp inp inm cal_mode hyst_en hyst_force good irotrip_comparator
xload_buf good 0 0 vdd vdd good_buf sky130_fd_sc_hd__buf_1
xload_nand good vdd vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__nand3_1

.control
save v(inp) v(inm) v(good) v(half) v(vdd)

* TRIP POINT OF THE SEARCH
* The mean of both trips, so the ramp lag cancels.
tran 1u 4m
let supply = v(vdd)[0]
set supply = "$&supply"
let diff = v(inp) - v(inm)
meas tran t_rise when v(good)=v(half) rise=1
meas tran t_fall when v(good)=v(half) fall=1
meas tran trip_rise find diff at=t_rise
meas tran trip_fall find diff at=t_fall
let trip = 0.54 + (trip_rise + trip_fall) / 2
alter vin_base dc = $&trip

* ONE STEP OF 0.45 MV IN THE SEARCH
let below = -30m
let above = 30m
let step_up = 0.45m
let step_down = -0.45m
alter vin_step pwl = [ 0 $&below 100u $&below 101u $&step_up 200u $&step_up 201u $&above 300u $&above 301u $&step_down 400u $&step_down ]
tran 0.1u 400u
meas tran t_res_rise when v(good)=v(half) rise=1 from=100u to=200u
meas tran t_res_fall when v(good)=v(half) fall=1 from=300u to=400u
let resolve_rise = 1e6 * (t_res_rise - 100.5u)
let resolve_fall = 1e6 * (t_res_fall - 300.5u)
let resolve = max(resolve_rise, resolve_fall)
echo "resolve_rise_us = $&resolve_rise"
echo "resolve_fall_us = $&resolve_fall"
echo "resolve_us = $&resolve"

* TRIPS IN MONITOR MODE
* At 5 mV/ms, because the rising trip carries the hysteresis and cannot be averaged with the other.
alter vcal_src dc = 0
alter ven_src dc = $supply
alter vin_base dc = 0.54
alter vin_step pwl = [ 0 -20m 8m 20m 16m -20m ]
tran 2u 16m 0 10u
let diff = v(inp) - v(inm)
meas tran t_rise_monitor when v(good)=v(half) rise=1
meas tran t_fall_monitor when v(good)=v(half) fall=1
meas tran rise_monitor find diff at=t_rise_monitor
meas tran fall_monitor find diff at=t_fall_monitor

* EDGES ON THE MONITOR RAMP
* One each way. A decision that falls back shows here as three.
let n = length(time)
let t_step = time[1,n-1]
let high = v(good) gt v(half)
let good_step = abs(high[1,n-1] - high[0,n-2])
let rising = t_step lt 8m
let falling = t_step ge 8m
let monitor_rise_edges = floor(mean(good_step * rising) * (n - 1) + 0.5)
let monitor_fall_edges = floor(mean(good_step * falling) * (n - 1) + 0.5)
echo "monitor_rise_edges = $&monitor_rise_edges"
echo "monitor_fall_edges = $&monitor_fall_edges"

* 10 MV BEYOND EACH TRIP IN MONITOR MODE
let below = fall_monitor - 30m
let above = rise_monitor + 30m
let step_up = rise_monitor + 10m
let step_down = fall_monitor - 10m
alter vin_step pwl = [ 0 $&below 100u $&below 101u $&step_up 200u $&step_up 201u $&above 300u $&above 301u $&step_down 400u $&step_down ]
tran 0.1u 400u
meas tran t_del_rise when v(good)=v(half) rise=1 from=100u to=200u
meas tran t_del_fall when v(good)=v(half) fall=1 from=300u to=400u
let delay_rise = 1e6 * (t_del_rise - 100.5u)
let delay_fall = 1e6 * (t_del_fall - 300.5u)
let delay = max(delay_rise, delay_fall)
echo "delay_rise_us = $&delay_rise"
echo "delay_fall_us = $&delay_fall"
echo "delay_us = $&delay"
.endc
.end
