divider preset: divider nodes after a 10 us power-up ramp, and their step when the preset lets go

* SUPPLIES
* The preset has its own source so that its current is read alone. Both ramp from 0 V in 10 us.
vsup vdd 0 pwl(0 0 10u {vdd})
vpreset vdd_preset 0 pwl(0 0 10u {vdd})

* BIAS STAND-IN
xbias_dio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 10n

* REFERENCE STAND-IN
vref_src ref_src 0 0.54
rref_src ref_src vref 1meg

* CAL_MODE RISES AT 100 US, HYSTERESIS OFF, THROUGH KIT BUFFERS
* The search takes the comparator at 100 us, which ends the preset.
vcal_sel cal_src 0 pwl(0 0 100u 0 100.02u {vdd})
rcal_sel cal_src cal_in 10k
xbuf_cal cal_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1
rhyst_in hyst_in 0 10k
xbuf_hyst hyst_in 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
vcal_src vcal_src 0 0.54
rvcal vcal_src vcal 10k

* DEVICE UNDER TEST
xdivider vdd 0 tap mid irotrip_divider
xpreset vdd_preset 0 mid tap cal_mode hyst_en irotrip_preset
xmux vdd 0 tap vcal vref cal_mode inp inm irotrip_mux
xcomparator vdd 0 vbp inp inm cal_mode hyst_en 0 good irotrip_comparator
xload_buf good 0 0 vdd vdd good_buf sky130_fd_sc_hd__buf_1
xload_nand good vdd vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__nand3_1

.control
save v(vdd) v(tap) v(mid) i(vpreset)
tran 0.1u 140u 0 0.5u

* 40 US AFTER THE RAMP
meas tran tap_held find v(tap) at=50u
meas tran mid_held find v(mid) at=50u
meas tran supply find v(vdd) at=50u
meas tran preset_current find i(vpreset) at=90u
let tap_error = 1000 * (tap_held - supply / 3)
let mid_error = 1000 * (mid_held - 2 * supply / 3)
let current = -1e9 * preset_current
echo "tap_error_mv = $&tap_error"
echo "mid_error_mv = $&mid_error"
echo "current_na = $&current"

* RELEASE
meas tran tap_before find v(tap) at=99u
meas tran tap_after find v(tap) at=130u
let release = 1000 * (tap_after - tap_before)
echo "release_mv = $&release"
.endc
.end
