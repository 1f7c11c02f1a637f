mux inject: glitch on inp and shift of the tap when cal_mode switches

* SUPPLIES
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* BIAS STAND-IN
xbias_dio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 10n

* REFERENCE AND CALIBRATION STAND-INS
* VCAL equals the tap's nominal level here, so what moves inp is the switches' own charge.
vref_src ref_src 0 0.54
rref_src ref_src vref 1meg
vcal_src vcal_src 0 {vdd/3}
rvcal vcal_src vcal 10k

* CONTROLS THROUGH KIT BUFFERS
vsel sel_src 0 pwl(0 0 100u 0 100.1u {vdd} 200u {vdd} 200.1u 0)
rsel sel_src sel_in 10k
xbuf_cal sel_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1
rhyst_in hyst_in 0 10k
xbuf_en hyst_in 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
xbuf_force hyst_in 0 0 vdd vdd hyst_force sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xdivider vdd 0 tap mid irotrip_divider
xmux vdd 0 tap vcal vref cal_mode inp inm irotrip_mux
xcomparator vdd 0 vbp inp inm cal_mode hyst_en hyst_force good irotrip_comparator

.control
save v(inp) v(tap) v(cal_mode) v(half)
tran 10n 300u
meas tran inp_before find v(inp) at=99u
meas tran tap_before find v(tap) at=99u
meas tran inp_max_on max v(inp) from=100u to=102u
meas tran inp_min_on min v(inp) from=100u to=102u
meas tran inp_max_off max v(inp) from=200u to=202u
meas tran inp_min_off min v(inp) from=200u to=202u
meas tran tap_cal find v(tap) at=199u
meas tran tap_after find v(tap) at=299u
let glitch_on = 1000 * max(inp_max_on - inp_before, inp_before - inp_min_on)
let glitch_off = 1000 * max(inp_max_off - inp_before, inp_before - inp_min_off)
let glitch = max(glitch_on, glitch_off)
let tap_shift_cal = 1000 * (tap_cal - tap_before)
let tap_shift_back = 1000 * (tap_after - tap_before)
echo "inp_glitch_mv = $&glitch"
echo "tap_shift_cal_mv = $&tap_shift_cal"
echo "tap_shift_back_mv = $&tap_shift_back"
.endc
.end
