comparator dc: offset, hysteresis in each mode and supply current from slow input ramps

* SUPPLIES
vsup vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}
vhalf half 0 {vdd/2}

* BIAS STAND-IN
xbias_dio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 10n

* INPUTS
* Each 4 ms phase ramps inp from 20 mV below inm to 20 mV above it and back, at 20 mV/ms.
vref_src ref_src 0 0.54
rref_src ref_src inm 1meg
vin_base in_base 0 0.54
vin_ramp in_src in_base pwl(0 -20m 2m 20m 4m -20m 6m 20m 8m -20m 10m 20m 12m -20m 14m 20m 16m -20m) 
rin_src in_src inp 1meg

* HYSTERESIS CONTROLS THROUGH KIT BUFFERS
ven_src en_src 0 pwl(0 0 4m 0 4.001m {vdd} 8m {vdd} 8.001m 0 12m 0 12.001m {vdd})
vforce_src force_src 0 pwl(0 0 8m 0 8.001m {vdd})
ren en_src en_in 10k
rforce force_src force_in 10k
xbuf_en en_in 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
xbuf_force force_in 0 0 vdd vdd hyst_force sky130_fd_sc_hd__buf_1
rcal_in cal_in 0 10k
xbuf_cal cal_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xcomparator vdd_cmp 0 vbp inp inm cal_mode hyst_en hyst_force good irotrip_comparator
xload_buf good 0 0 vdd vdd good_buf sky130_fd_sc_hd__buf_1
xload_nand good vdd vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__nand3_1

.control
save v(inp) v(inm) v(good) v(half) i(vcmp)
tran 1u 16m
let diff = v(inp) - v(inm)

* TRIP POINTS
meas tran t_rise_none when v(good)=v(half) rise=1 from=0 to=2m
meas tran t_fall_none when v(good)=v(half) fall=1 from=2m to=4m
meas tran t_rise_en when v(good)=v(half) rise=1 from=4m to=6m
meas tran t_fall_en when v(good)=v(half) fall=1 from=6m to=8m
meas tran t_rise_force when v(good)=v(half) rise=1 from=8m to=10m
meas tran t_fall_force when v(good)=v(half) fall=1 from=10m to=12m
meas tran t_rise_both when v(good)=v(half) rise=1 from=12m to=14m
meas tran t_fall_both when v(good)=v(half) fall=1 from=14m to=16m
meas tran rise_none find diff at=t_rise_none
meas tran fall_none find diff at=t_fall_none
meas tran rise_en find diff at=t_rise_en
meas tran fall_en find diff at=t_fall_en
meas tran rise_force find diff at=t_rise_force
meas tran fall_force find diff at=t_fall_force
meas tran rise_both find diff at=t_rise_both
meas tran fall_both find diff at=t_fall_both

* SUPPLY CURRENT
meas tran i_high avg i(vcmp) from=1.9m to=2m
meas tran i_low avg i(vcmp) from=3.9m to=4m

let offset = 500 * (rise_none + fall_none)
let hyst_off = 1000 * (rise_none - fall_none)
let hyst_en = 1000 * (rise_en - fall_en)
let hyst_force_rise = 1000 * (rise_force - rise_none)
let hyst_force_fall = 1000 * (fall_force - fall_none)
let hyst_both = 1000 * (rise_both - fall_both)
let shift_both = 1000 * (rise_both - rise_none)
let current_high = -1e9 * i_high
let current_low = -1e9 * i_low
echo "offset_mv = $&offset"
echo "hyst_off_mv = $&hyst_off"
echo "hyst_en_mv = $&hyst_en"
echo "hyst_force_mv = $&hyst_force_rise"
echo "hyst_force_fall_mv = $&hyst_force_fall"
echo "hyst_both_mv = $&hyst_both"
echo "hyst_both_shift_mv = $&shift_both"
echo "current_high_na = $&current_high"
echo "current_low_na = $&current_low"
.endc
.end
