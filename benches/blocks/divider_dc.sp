divider dc: tap ratio and current with the mux and comparator on the tap

* SUPPLIES
vdiv vdd_div 0 {vdd}
vsup vdd 0 {vdd}

* BIAS STAND-IN
xbias_dio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 10n

* REFERENCE STAND-IN
vref_src ref_src 0 0.54
rref_src ref_src vref 1meg

* CAL_MODE LOW THROUGH A KIT BUFFER
rcal_in cal_in 0 10k
xbuf_cal cal_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1
vcal_src vcal_src 0 0.54
rvcal vcal_src vcal 10k

* PRESET HELD OFF, AS IN MONITOR MODE
rpreset_in preset_in vdd 10k
xbuf_preset preset_in 0 0 vdd vdd preset_off sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xdivider vdd_div 0 tap mid irotrip_divider
xpreset vdd 0 mid tap cal_mode preset_off irotrip_preset
xmux vdd 0 tap vcal vref cal_mode inp inm irotrip_mux
xcomparator vdd 0 vbp inp inm cal_mode 0 0 good irotrip_comparator
xload_buf good 0 0 vdd vdd good_buf sky130_fd_sc_hd__buf_1
xload_nand good vdd vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__nand3_1

.control
op
let tap_error = 1000 * (v(tap) - v(vdd_div) / 3)
let current = -1e9 * i(vdiv)
echo "tap_error_mv = $&tap_error"
echo "current_na = $&current"
.endc
.end
