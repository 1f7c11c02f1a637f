divider step: tap response to a 1.70 to 1.55 V supply step with a 1 us edge

* SUPPLY
* The supply starts at the corner value, moves to 1.70 V and holds there, then steps to 1.55 V at 300 us.
vsup vdd 0 pwl(0 {vdd} 20u {vdd} 40u 1.70 300u 1.70 301u 1.55)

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
xdivider vdd 0 tap mid irotrip_divider
xpreset vdd 0 mid tap cal_mode preset_off irotrip_preset
xmux vdd 0 tap vcal vref cal_mode inp inm irotrip_mux
xcomparator vdd 0 vbp inp inm cal_mode 0 0 good irotrip_comparator
xload_buf good 0 0 vdd vdd good_buf sky130_fd_sc_hd__buf_1
xload_nand good vdd vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__nand3_1

.control
save v(vdd) v(tap)

* FINAL VALUE
dc vsup 1.55 1.55 0.01
let tap_dc = v(tap)
set tap_final = "$&tap_dc"

* STEP
tran 0.1u 500u
let tap_error = abs(v(tap) - $tap_final)
let late = (time gt 301u) * (tap_error gt 1m)
let last_out = vecmax(late * time)
let settle = 1e6 * (last_out - 300u)
if settle < 1
  let settle = 1
end
let error_end = 1000 * (v(tap)[length(time) - 1] - $tap_final)
echo "tap_settle_us = $&settle"
echo "tap_error_end_mv = $&error_end"
.endc
.end
