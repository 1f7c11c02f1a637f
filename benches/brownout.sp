irotrip brown-out: supply dips after calibration with VCAL removed and the clock stopped
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_cosim.spice

* SUPPLY
* Power-up and search, then 200 us dips with 1 us edges to 1.2, 1.0 and 0.9 V,
* each followed by 0.8 ms at the corner supply. Then a fall through the falling
* trip at 2 mV/ms from 1.69 V, a return to the corner supply and a 200 us dip to
* 0.3 V.
vsupply vdd 0 pwl(0 0 10u {vdd}
+ 1m {vdd} 1.001m 1.2 1.201m 1.2 1.202m {vdd}
+ 2m {vdd} 2.001m 1.0 2.201m 1.0 2.202m {vdd}
+ 3m {vdd} 3.001m 0.9 3.201m 0.9 3.202m {vdd}
+ 4m {vdd} 4.1m 1.69 64.1m 1.57 64.2m {vdd}
+ 65m {vdd} 65.001m 0.3 65.201m 0.3 65.202m {vdd} 66m {vdd})

* CHIP SIDE
* The clock runs 60 cycles and then stops low. VCAL is removed once the search
* is over. CLK and EN come from kit buffers on the monitored supply.
vclk clk_src 0 pulse(0 {vdd} 0 20n 20n 4.98u 10u 60)
xbuf_clk_src clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
ven en_src 0 pwl(0 0 60u 0 60.02u {vdd})
xbuf_en_src en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vcal cal_src 0 pwl(0 0.54 650u 0.54 651u 0)
rcal cal_src vcal 10k

* MONITOR
.include dut.spice

.save v(vdd) v(rst_n) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.control
tran 0.1u 66m 0 50u

* LEVELS AGAINST HALF THE SUPPLY
let half = v(vdd) / 2
let code = (v(trim0) gt half) + 2 * (v(trim1) gt half) + 4 * (v(trim2) gt half) + 8 * (v(trim3) gt half) + 16 * (v(trim4) gt half)
let done = v(cal_done) gt half
let released = v(rst_n) gt half

* CALIBRATION
meas tran kept_code find code at=0.95m
meas tran calibrated find done at=0.95m

* DIPS TO 1.2, 1.0 AND 0.9 V
* Code change and RST_N 0.75 ms after each dip. A code change is nan without a
* finished search, since it would then read 0 whatever the dips did.
meas tran code_1v2 find code at=1.95m
meas tran code_1v0 find code at=2.95m
meas tran code_0v9 find code at=3.95m
meas tran released_1v2 find released at=1.95m
meas tran released_1v0 find released at=2.95m
meas tran released_0v9 find released at=3.95m
if calibrated gt 0.5
  let code_change_1v2 = abs(code_1v2 - kept_code)
  let code_change_1v0 = abs(code_1v0 - kept_code)
  let code_change_0v9 = abs(code_0v9 - kept_code)
  echo "code_change_1v2 = $&code_change_1v2"
  echo "code_change_1v0 = $&code_change_1v0"
  echo "code_change_0v9 = $&code_change_0v9"
else
  echo "code_change_1v2 = nan"
  echo "code_change_1v0 = nan"
  echo "code_change_0v9 = nan"
end

* FALLING TRIP AFTER THE DIPS
meas tran fall_at when v(rst_n)=half fall=1 from=4.1m to=64.1m
meas tran trip_fall_v find v(vdd) at=$&fall_at
let count = length(released)
let last = count - 2
let moments = time[0, last]
let window = (moments gt 4.1m) and (moments lt 64.1m)
let trip_edges = mean(abs(released[1, count - 1] - released[0, last]) * window) * length(moments)
echo "trip_edges = $&trip_edges"

* DIP TO 0.3 V
* The clear figures are nan unless CAL_DONE was high just before the dip.
meas tran done_before find done at=64.95m
meas tran done_after find done at=65.95m
meas tran code_after find code at=65.95m
if done_before gt 0.5
  let cleared_done = done_after
  let cleared_code = code_after
  echo "cleared_done = $&cleared_done"
  echo "cleared_code = $&cleared_code"
else
  echo "cleared_done = nan"
  echo "cleared_code = nan"
end
.endc
.end
