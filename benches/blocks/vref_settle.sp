irotrip_vref settling after code changes, loaded by the mux and comparator

* SUPPLY
vsupply VDD 0 {vdd}
vmeter VDD vdd_ref 0

* CODE SEQUENCE
* Code 0 with cal_mode low, then 16 with cal_mode high, 24, 20 and 21, each held 60 us.
* These are the search's largest first step and a few single-bit trials.
.param tr = 5n
vtrim0 trim0_in 0 pwl(0 0 230u 0 {230u+tr} {vdd})
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 pwl(0 0 170u 0 {170u+tr} {vdd})
vtrim3 trim3_in 0 pwl(0 0 110u 0 {110u+tr} {vdd} 170u {vdd} {170u+tr} 0)
vtrim4 trim4_in 0 pwl(0 0 50u 0 {50u+tr} {vdd})
vcal cal_in 0 pwl(0 0 50u 0 {50u+tr} {vdd})
rtrim0 trim0_in trim0_a 1k
rtrim1 trim1_in trim1_a 1k
rtrim2 trim2_in trim2_a 1k
rtrim3 trim3_in trim3_a 1k
rtrim4 trim4_in trim4_a 1k
rcal cal_in cal_a 1k
xbuf0 trim0_a 0 0 VDD VDD trim0 sky130_fd_sc_hd__buf_1
xbuf1 trim1_a 0 0 VDD VDD trim1 sky130_fd_sc_hd__buf_1
xbuf2 trim2_a 0 0 VDD VDD trim2 sky130_fd_sc_hd__buf_1
xbuf3 trim3_a 0 0 VDD VDD trim3 sky130_fd_sc_hd__buf_1
xbuf4 trim4_a 0 0 VDD VDD trim4 sky130_fd_sc_hd__buf_1
xbufcal cal_a 0 0 VDD VDD cal_mode sky130_fd_sc_hd__buf_1
xbufhyst 0 0 0 VDD VDD hyst_low sky130_fd_sc_hd__buf_1

* TAP, VCAL AND BIAS
vtap tap_in 0 0.56
rtap tap_in tap 1meg $ divider output resistance
vvcal vcal_in 0 0.54
rvcal vcal_in vcal 10k
ibias vbp 0 10n
xbias vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit

* REFERENCE AND ITS LOAD
xdut vdd_ref 0 trim0 trim1 trim2 trim3 trim4 cal_mode vref irotrip_vref
cwire vref 0 50f $ estimated wire load
xmux VDD 0 tap vcal vref cal_mode inp inm irotrip_mux
xcomparator VDD 0 vbp inp inm cal_mode hyst_low hyst_low good irotrip_comparator

.control
save v(vref) i(vmeter)
tran 20n 290u

* SETTLING TO 0.5 MV OF THE VALUE AT THE END OF EACH WINDOW
let edges = vector(4)
let edges[0] = 50u
let edges[1] = 110u
let edges[2] = 170u
let edges[3] = 230u
let times = vector(4)
let window = 0
while window < 4
  let start = edges[window]
  let stop = start + 60u
  meas tran final find v(vref) at=$&stop
  let inside = (time gt start) * (time lt stop)
  let outside = inside * (abs(v(vref) - final) gt 0.5m)
  let last = vecmax(outside * time)
  let times[window] = 1e6 * (last - start) * (last gt start)
  let window = window + 1
end
let vref_settle_16_us = times[0]
let vref_settle_24_us = times[1]
let vref_settle_20_us = times[2]
let vref_settle_21_us = times[3]
let vref_settle_us = vecmax(times)
echo "vref_settle_16_us = $&vref_settle_16_us"
echo "vref_settle_24_us = $&vref_settle_24_us"
echo "vref_settle_20_us = $&vref_settle_20_us"
echo "vref_settle_21_us = $&vref_settle_21_us"
echo "vref_settle_us = $&vref_settle_us"

* CELL CURRENT
* Taken at code 16 with cal_mode high, once settled.
meas tran idd avg i(vmeter) from=90u to=110u
let vref_idd_na = 1e9 * idd
echo "vref_idd_na = $&vref_idd_na"
.endc
.end
