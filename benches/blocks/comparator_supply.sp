comparator supply step: good falls after a 1.70 to 1.55 V step with the divider on inp

* SUPPLY
* The supply starts at the corner value, moves to 1.70 V and holds there, then steps to 1.55 V at 300 us.
vsup vdd 0 pwl(0 {vdd} 20u {vdd} 40u 1.70 300u 1.70 301u 1.55)
vhalf half 0 0.775

* BIAS
xbias vdd 0 vbp vbn bias_ok irotrip_bias
xload_bias_ok bias_ok 0 0 vdd vdd bias_ok_buf sky130_fd_sc_hd__buf_1

* REFERENCE STAND-IN
vref_src ref_src 0 0.54
rref_src ref_src vref 1meg

* CONTROLS THROUGH KIT BUFFERS
* Monitor mode: cal_mode and hyst_force low, hyst_en high.
rlow_in low_in 0 10k
rhigh_in high_in vdd 10k
xbuf_cal low_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1
xbuf_force low_in 0 0 vdd vdd hyst_force sky130_fd_sc_hd__buf_1
xbuf_en high_in 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
vcal_src vcal_src 0 0.54
rvcal vcal_src vcal 10k

* DEVICE UNDER TEST
xdivider vdd 0 tap mid irotrip_divider
xmux vdd 0 tap vcal vref cal_mode inp inm irotrip_mux
xcomparator vdd 0 vbp inp inm cal_mode hyst_en hyst_force good irotrip_comparator
xload_buf good 0 0 vdd vdd good_buf sky130_fd_sc_hd__buf_1
xload_nand good vdd vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__nand3_1

.control
save v(good) v(half) v(inp) v(inm)
tran 0.1u 400u
meas tran good_before find v(good) at=299u
meas tran t_fall when v(good)=v(half) fall=1 from=300u
let good_fall = 1e6 * (t_fall - 300u)
let high_before = good_before / 1.7
echo "good_high_before = $&high_before"
echo "good_fall_us = $&good_fall"
.endc
.end
