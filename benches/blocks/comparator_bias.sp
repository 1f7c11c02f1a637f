comparator bias collapse: good with vbp at VDD, and with the supply below 1 V

* SUPPLY
vsup vdd 0 {vdd}

* BIAS STAND-IN
xbias_dio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 10n

* INPUTS
* inp sits 30 mV above inm, so good would be high with a working bias.
vref_src ref_src 0 0.54
rref_src ref_src inm 1meg
vin_src in_src 0 0.57
rin_src in_src inp 1meg

* HYSTERESIS OFF THROUGH KIT BUFFERS
rhyst_in hyst_in 0 10k
xbuf_en hyst_in 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
xbuf_force hyst_in 0 0 vdd vdd hyst_force sky130_fd_sc_hd__buf_1
xbuf_cal hyst_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xcomparator vdd 0 vbp inp inm cal_mode hyst_en hyst_force good irotrip_comparator
xload_buf good 0 0 vdd vdd good_buf sky130_fd_sc_hd__buf_1
xload_nand good vdd vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__nand3_1

.control
save v(good) v(vdd)

* BIAS RUNNING
op
let ratio = v(good) / v(vdd)
set ratio_running = "$&ratio"

* BIAS CURRENT OFF
alter ibias dc = 0
op
let ratio = v(good) / v(vdd)
set ratio_dead = "$&ratio"

* SUPPLY AT 0.95 V WITH THE BIAS CURRENT STILL FORCED
alter ibias dc = 10n
alter vsup dc = 0.95
op
let ratio = v(good) / v(vdd)
set ratio_low = "$&ratio"

* SUPPLY AT WHICH GOOD IS RELEASED
dc vsup 0.8 1.7 0.005
let ratio = v(good) / v(vdd)
meas dc release_vdd when ratio=0.5 rise=1
set release = "$&release_vdd"

echo "good_running_ratio = $ratio_running"
echo "good_dead_ratio = $ratio_dead"
echo "good_low_supply_ratio = $ratio_low"
echo "release_supply_v = $release"
.endc
.end
