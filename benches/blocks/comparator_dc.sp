comparator dc: offset in each mode, hysteresis, supply current and the reference's load

* SUPPLIES
vsup vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}
vhalf half 0 {vdd/2}

* BIAS
xbias vdd 0 vbp vbn bias_ok irotrip_bias
xload_bias_ok bias_ok 0 0 vdd vdd bias_ok_buf sky130_fd_sc_hd__buf_1

* INPUTS
* Each 4 ms phase ramps inp from 20 mV above inm to 20 mV below it and back, at 20 mV/ms.
vref_src ref_src 0 0.54
rref_src ref_src inm 1meg
iinm_probe 0 inm dc 0 ac 1
vin_base in_base 0 0.54
vin_ramp in_src in_base pwl(0 20m 2m -20m 4m 20m 6m -20m 8m 20m 10m -20m 12m 20m 14m -20m 16m 20m)
rin_src in_src inp 1meg

* CONTROLS THROUGH KIT BUFFERS
* The phases are the search (cal_mode), the supply check before it (all low), the check after it
* (hyst_force) and monitor mode (hyst_en). Every phase but the last runs with the raised current,
* and the one change of current comes with good high, as it does after the check. Lowering the
* current with good low, which the sequence never does, pulls out1 down while dio still holds the
* raised mirror current and can raise good for a few microseconds.
vcal_src cal_src 0 pwl(0 {vdd} 4m {vdd} 4.001m 0)
vforce_src force_src 0 pwl(0 0 8m 0 8.001m {vdd} 12m {vdd} 12.001m 0)
ven_src en_src 0 pwl(0 0 12m 0 12.001m {vdd})
rcal cal_src cal_in 10k
ren en_src en_in 10k
rforce force_src force_in 10k
xbuf_cal cal_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1
xbuf_en en_in 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
xbuf_force force_in 0 0 vdd vdd hyst_force sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xcomparator vdd_cmp 0 vbp inp inm cal_mode hyst_en hyst_force good irotrip_comparator
xload_buf good 0 0 vdd vdd good_buf sky130_fd_sc_hd__buf_1
xload_nand good vdd vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__nand3_1

.control
save v(vdd) v(inp) v(inm) v(good) v(half) i(vcmp)

* LOAD ON THE REFERENCE
* Capacitance into inm in the search, the mean of inp 5 mV above and 5 mV below inm. Near the trip
* itself the regenerative stage makes the small-signal figure meaningless.
alter vin_base dc = 0.525
op
ac lin 1 100k 100k
let admittance = 1 / v(inm)
let cap_above = 1e15 * imag(admittance) / (2 * pi * 100k)
set cap_above = "$&cap_above"
alter vin_base dc = 0.515
op
ac lin 1 100k 100k
let admittance = 1 / v(inm)
let cap_below = 1e15 * imag(admittance) / (2 * pi * 100k)
let inm_cap = ($cap_above + cap_below) / 2
echo "inm_cap_ff = $&inm_cap"
alter vin_base dc = 0.54

* FAST SWEEP
tran 1u 16m
let supply = v(vdd)[0]
let diff = v(inp) - v(inm)
meas tran t_fall_cal when v(good)=v(half) fall=1 from=0 to=2m
meas tran t_rise_cal when v(good)=v(half) rise=1 from=2m to=4m
meas tran t_fall_off when v(good)=v(half) fall=1 from=4m to=6m
meas tran t_rise_off when v(good)=v(half) rise=1 from=6m to=8m
meas tran t_fall_force when v(good)=v(half) fall=1 from=8m to=10m
meas tran t_rise_force when v(good)=v(half) rise=1 from=10m to=12m
meas tran t_fall_monitor when v(good)=v(half) fall=1 from=12m to=14m
meas tran t_rise_monitor when v(good)=v(half) rise=1 from=14m to=16m
meas tran rise_cal find diff at=t_rise_cal
meas tran fall_cal find diff at=t_fall_cal
meas tran rise_monitor find diff at=t_rise_monitor
meas tran fall_monitor find diff at=t_fall_monitor
meas tran rise_force find diff at=t_rise_force
meas tran fall_force find diff at=t_fall_force
meas tran rise_off find diff at=t_rise_off
meas tran fall_off find diff at=t_fall_off

* SUPPLY CURRENT
* Monitor mode with good high is the state of a running supply. good low adds the second stage.
meas tran i_search avg i(vcmp) from=3.9m to=4m
meas tran i_monitor avg i(vcmp) from=15.9m to=16m
meas tran i_monitor_low avg i(vcmp) from=13.9m to=14m

let hyst_cal = 1000 * (rise_cal - fall_cal)
let hyst_monitor = 1000 * (rise_monitor - fall_monitor)
let hyst_force_rise = 1000 * (rise_force - rise_off)
let hyst_force_fall = 1000 * (fall_force - fall_off)
let hyst_off = 1000 * (rise_off - fall_off)
let current_search = -1e9 * i_search
let current_monitor = -1e9 * i_monitor
let current_monitor_low = -1e9 * i_monitor_low
echo "hyst_cal_mv = $&hyst_cal"
echo "hyst_off_mv = $&hyst_off"
echo "hyst_en_mv = $&hyst_monitor"
echo "hyst_force_mv = $&hyst_force_rise"
echo "hyst_force_fall_mv = $&hyst_force_fall"
echo "current_search_na = $&current_search"
echo "current_monitor_na = $&current_monitor"
echo "current_monitor_low_na = $&current_monitor_low"

* OFFSET IN EACH MODE
* The trips are taken again at 0.5 mV/ms over 4 mV around each fast one, where the ramp lag is
* below 0.15 mV. The search runs boosted and without hysteresis, so its offset is the mean of both
* trips. Monitor mode has only the falling trip without hysteresis, and its shift from the search's
* falling trip is the offset change between the two currents.
let top_cal = fall_cal + 2m
let bottom_cal = fall_cal - 2m
let low_cal = rise_cal - 2m
let high_cal = rise_cal + 2m
let top_monitor = fall_monitor + 2m
let bottom_monitor = fall_monitor - 2m
alter vin_ramp pwl = [ 0 $&top_cal 1m $&top_cal 9m $&bottom_cal 9.5m $&low_cal 10.5m $&low_cal 18.5m $&high_cal 19.5m $&high_cal 20m $&top_monitor 21m $&top_monitor 29m $&bottom_monitor ]
alter vcal_src pwl = [ 0 $&supply 19.5m $&supply 19.501m 0 ]
alter ven_src pwl = [ 0 0 19.5m 0 19.501m $&supply ]
alter vforce_src pwl = [ 0 0 ]
tran 2u 29m 0 5u
let diff = v(inp) - v(inm)
meas tran t_fall_slow when v(good)=v(half) fall=1 from=1m to=9m
meas tran t_rise_slow when v(good)=v(half) rise=1 from=10.5m to=18.5m
meas tran t_fall_monitor_slow when v(good)=v(half) fall=1 from=21m to=29m

* The inputs are read 5 us before each edge, because the decision kicks both of them through the
* pair's capacitance, and the value at the edge follows the time step. The 2.5 uV of ramp in 5 us
* cancels in the offset and in the shift.
let before_fall = t_fall_slow - 5e-6
let before_rise = t_rise_slow - 5e-6
let before_fall_monitor = t_fall_monitor_slow - 5e-6
meas tran fall_slow find diff at=$&before_fall
meas tran rise_slow find diff at=$&before_rise
meas tran fall_monitor_slow find diff at=$&before_fall_monitor

let offset = 500 * (rise_slow + fall_slow)
let shift = 1000 * (fall_monitor_slow - fall_slow)
let offset_monitor = offset + shift
echo "offset_mv = $&offset"
echo "offset_shift_mv = $&shift"
echo "offset_monitor_mv = $&offset_monitor"
.endc
.end
