divider return: tap after the mux hands it back to the comparator at the end of the search

* SUPPLY
vsup vdd 0 {vdd}

* BIAS STAND-IN
xbias_dio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 10n

* REFERENCE STAND-IN
vref_src ref_src 0 0.54
rref_src ref_src vref 1meg

* CAL_MODE HIGH FOR THE SEARCH, FROM 1 US TO 300 US
* inp sits at VCAL during the search, so the tap takes its charge when the mux returns.
vcal_sel cal_src 0 pwl(0 0 1u 0 1.02u {vdd} 300u {vdd} 300.02u 0)
rcal_sel cal_src cal_in 10k
xbuf_cal cal_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1
rhyst_in hyst_in vdd 10k
xbuf_hyst hyst_in 0 0 vdd vdd hyst_force sky130_fd_sc_hd__buf_1
vcal_src vcal_src 0 0.54
rvcal vcal_src vcal 10k

* DEVICE UNDER TEST
xdivider vdd 0 tap mid irotrip_divider
xpreset vdd 0 mid tap cal_mode hyst_force irotrip_preset
xmux vdd 0 tap vcal vref cal_mode inp inm irotrip_mux
xcomparator vdd 0 vbp inp inm cal_mode 0 hyst_force good irotrip_comparator
xload_buf good 0 0 vdd vdd good_buf sky130_fd_sc_hd__buf_1
xload_nand good vdd vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__nand3_1

.control
save v(tap) v(inp)

* FINAL VALUE, MUX ON THE TAP
op
let tap_dc = v(tap)
set tap_final = "$&tap_dc"

* RETURN
tran 0.1u 340u 0 0.2u
meas tran tap_before find v(tap) at=299u
meas tran tap_25us find v(tap) at=325u
let tap_error_25_mv = 1000 * (tap_25us - $tap_final)
let tap_before_mv = 1000 * (tap_before - $tap_final)
let step_mv = 1000 * ($tap_final - 0.54)
echo "tap_before_mv = $&tap_before_mv"
echo "return_step_mv = $&step_mv"
echo "tap_return_error_mv = $&tap_error_25_mv"
.endc
.end
