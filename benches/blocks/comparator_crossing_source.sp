comparator crossing from a weak source: edges of good and RST_N at 2 mV/ms with the tap behind 30 Mohm

* SUPPLY
* The first run finds both trips on a 20 mV/ms sweep. The second holds the slow part of each crossing
* to 2 mV/ms, from 15 mV above the falling trip and 10 mV below the rising trip.
vsup vdd 0 pwl(0 {vdd} 0.5m {vdd} 2m 1.72 10.5m 1.55 19m 1.72)

* BIAS
xbias vdd 0 vbp vbn bias_ok irotrip_bias
xload_bias_ok bias_ok 0 0 vdd vdd bias_ok_buf sky130_fd_sc_hd__buf_1

* REFERENCE STAND-IN
vref_src ref_src 0 0.54
rref_src ref_src vref 1meg
vcal_src cal_src 0 0.54
rcal_src cal_src vcal 10k

* CONTROLS THROUGH KIT BUFFERS
* Monitor mode: cal_mode and hyst_force low, hyst_en, CAL_DONE and EN high.
rlow_in low_in 0 10k
rhigh_in high_in vdd 10k
xbuf_cal low_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1
xbuf_force low_in 0 0 vdd vdd hyst_force sky130_fd_sc_hd__buf_1
xbuf_en high_in 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
xbuf_cal_done high_in 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_1
xbuf_enable high_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* TAP SOURCE
* VDD/3 behind 30 Mohm stands in for a divider run at a fraction of its current. The tap carries the
* divider's own capacitance, which the deck measures on a second divider before the sweep.
etap tap_src 0 vdd 0 {1/3}
rtap tap_src tap 30meg
ctap tap 0 1p
xdivider_copy vdd 0 tap_copy mid_copy irotrip_divider
itap_probe 0 tap_copy dc 0 ac 1

* DEVICE UNDER TEST
xmux vdd 0 tap vcal vref cal_mode inp inm irotrip_mux
xcomparator vdd 0 vbp inp inm cal_mode hyst_en hyst_force good irotrip_comparator
xload_good good 0 0 vdd vdd good_buf sky130_fd_sc_hd__buf_1
xreset vdd 0 good cal_done en rst_n irotrip_reset
cload rst_n 0 1p

* PROBES
* The kicks are read through a 100 ns low-pass, which leaves out the nanosecond spike of the
* switching edge itself. It moves no charge onto the tap, while every kick that does lasts for
* microseconds behind the source's resistance.
eprobe_inp probe_inp_src 0 inp 0 1
rprobe_inp probe_inp_src probe_inp 100k
cprobe_inp probe_inp 0 1p
eprobe_inm probe_inm_src 0 inm 0 1
rprobe_inm probe_inm_src probe_inm 100k
cprobe_inm probe_inm 0 1p

.control
save v(vdd) v(probe_inp) v(probe_inm) v(good) v(rst_n) v(tap_copy)

* DIVIDER CAPACITANCE
op
ac lin 1 100k 100k
let admittance = 1 / v(tap_copy)
let divider_cap = imag(admittance) / (2 * pi * 100k)
let divider_cap_ff = 1e15 * divider_cap
echo "divider_cap_ff = $&divider_cap_ff"
alter ctap = $&divider_cap

* TRIPS ON A FAST SWEEP
tran 1u 19m 0 10u
let above = v(good) - v(vdd) / 2
meas tran t_fast_fall when above=0 fall=1 from=2m to=10.5m
meas tran t_fast_rise when above=0 rise=1 from=10.5m to=19m
meas tran fall_fast find v(vdd) at=t_fast_fall
meas tran rise_fast find v(vdd) at=t_fast_rise

* SLOW CROSSINGS
let v_top = rise_fast + 10m
let v_start = fall_fast + 15m
let v_bottom = fall_fast - 10m
let v_below = rise_fast - 10m
alter vsup pwl = [ 0 $&v_top 1m $&v_top 2m $&v_start 14.5m $&v_bottom 15.5m $&v_below 25.5m $&v_top 26m $&v_top ]

* Gear integration, because trapezoidal ringing on the long steps of the slow ramp reads as a kick.
option method=gear
tran 1u 26m 0 2u

let n = length(time)
let t_step = time[1,n-1]
let high = v(good) gt (v(vdd) / 2)
let good_step = abs(high[1,n-1] - high[0,n-2])
let released = v(rst_n) gt (v(vdd) / 2)
let reset_step = abs(released[1,n-1] - released[0,n-2])
let falling = t_step lt 15.5m
let rising = t_step ge 15.5m
let good_fall_edges = floor(mean(good_step * falling) * (n - 1) + 0.5)
let good_rise_edges = floor(mean(good_step * rising) * (n - 1) + 0.5)
let reset_fall_edges = floor(mean(reset_step * falling) * (n - 1) + 0.5)
let reset_rise_edges = floor(mean(reset_step * rising) * (n - 1) + 0.5)
echo "good_fall_edges = $&good_fall_edges"
echo "good_rise_edges = $&good_rise_edges"
echo "reset_fall_edges = $&reset_fall_edges"
echo "reset_rise_edges = $&reset_rise_edges"

* KICKS ON THE INPUTS
* inp less VDD/3 and inm are flat on the slow ramp, so any movement of them around an edge of good
* comes from the comparator's own switching. Each is taken from 20 us before the first edge of good
* in the window to 300 us after it.
let tap_error = v(probe_inp) - v(vdd) / 3
let kick_inp = 0
let kick_inm = 0
let found = 0
let window_start = 0
let window_stop = 15.5m
repeat 2
  let inside = good_step * (t_step ge window_start) * (t_step lt window_stop)
  if mean(inside) gt 0
    let t_edge = vecmin(inside * t_step + (1 - inside))
    let t_before = t_edge - 20u
    meas tran tap_before find tap_error at=t_before
    meas tran inm_before find v(probe_inm) at=t_before
    let near = (time ge t_before) * (time le t_edge + 300u)
    let kick_inp = max(kick_inp, 1000 * vecmax(abs(tap_error - tap_before) * near))
    let kick_inm = max(kick_inm, 1000 * vecmax(abs(v(probe_inm) - inm_before) * near))
    let found = found + 1
  end
  let window_start = 15.5m
  let window_stop = 1
end
if found eq 2
  echo "kick_inp_mv = $&kick_inp"
  echo "kick_inm_mv = $&kick_inm"
else
  echo "kick_inp_mv = nan"
  echo "kick_inm_mv = nan"
end
.endc
.end
