irotrip_vref settling after code steps, loaded by the mux and the comparator

* SUPPLY
vsupply VDD 0 {vdd}

* CODE STEP
* Each case starts settled at code_from and cal_from, and steps to code_to and
* cal_to at 5 us through the kit buffers.
.param code_from = 0
.param code_to = 16
.param cal_from = 0
.param cal_to = 1
.param tr = 5n
.param bit0_from = {code_from - 2 * floor(code_from / 2)}
.param bit1_from = {floor(code_from / 2) - 2 * floor(code_from / 4)}
.param bit2_from = {floor(code_from / 4) - 2 * floor(code_from / 8)}
.param bit3_from = {floor(code_from / 8) - 2 * floor(code_from / 16)}
.param bit4_from = {floor(code_from / 16) - 2 * floor(code_from / 32)}
.param bit0_to = {code_to - 2 * floor(code_to / 2)}
.param bit1_to = {floor(code_to / 2) - 2 * floor(code_to / 4)}
.param bit2_to = {floor(code_to / 4) - 2 * floor(code_to / 8)}
.param bit3_to = {floor(code_to / 8) - 2 * floor(code_to / 16)}
.param bit4_to = {floor(code_to / 16) - 2 * floor(code_to / 32)}
vtrim0 trim0_in 0 pwl(0 {vdd * bit0_from} 5u {vdd * bit0_from} {5u + tr} {vdd * bit0_to})
vtrim1 trim1_in 0 pwl(0 {vdd * bit1_from} 5u {vdd * bit1_from} {5u + tr} {vdd * bit1_to})
vtrim2 trim2_in 0 pwl(0 {vdd * bit2_from} 5u {vdd * bit2_from} {5u + tr} {vdd * bit2_to})
vtrim3 trim3_in 0 pwl(0 {vdd * bit3_from} 5u {vdd * bit3_from} {5u + tr} {vdd * bit3_to})
vtrim4 trim4_in 0 pwl(0 {vdd * bit4_from} 5u {vdd * bit4_from} {5u + tr} {vdd * bit4_to})
vcal cal_in 0 pwl(0 {vdd * cal_from} 5u {vdd * cal_from} {5u + tr} {vdd * cal_to})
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
xdut VDD 0 trim0 trim1 trim2 trim3 trim4 cal_mode vref irotrip_vref
cwire vref 0 50f $ estimated wire load
xmux VDD 0 tap vcal vref cal_mode inp inm irotrip_mux
xcomparator VDD 0 vbp inp inm cal_mode hyst_low hyst_low good irotrip_comparator

.control
save v(vref)

* CASES
* The first is the search's largest step, 0 to 16 with cal_mode rising, judged
* at 0.5 mV. The next six are one-code steps with cal_mode high, up and down, at
* mid scale (every bit toggles) and at both ends, judged at 0.1 mV. The last two
* are the search's 8-code steps from mid scale. Each case starts from the
* operating point of its first code and is judged against the operating point of
* its second, and a case still outside at the end of its window prints nan.
set figures = ( vref_settle_large_us vref_settle_16_15_us vref_settle_15_16_us vref_settle_1_0_us vref_settle_0_1_us vref_settle_30_31_us vref_settle_31_30_us vref_settle_16_24_us vref_settle_16_8_us )
set froms = ( 0 16 15 1 0 30 31 16 16 )
set tos = ( 16 15 16 0 1 31 30 24 8 )
set cals = ( 0 1 1 1 1 1 1 1 1 )
set tolerances = ( 0.5e-3 0.1e-3 0.1e-3 0.1e-3 0.1e-3 0.1e-3 0.1e-3 0.5e-3 0.5e-3 )
set windows = ( 100e-6 80e-6 80e-6 80e-6 80e-6 80e-6 80e-6 80e-6 80e-6 )

* CAPTURE TIMES
* The error is also read where the comparator captures at 120 kHz. The step from 0 to 16
* gets five cycles, since the logic holds mid scale for two cycles before the first bit,
* and every other step gets three. Zero marks a case without a capture figure.
set captures = ( 41.7e-6 0 0 0 0 0 0 25e-6 25e-6 )
set capture_figures = ( vref_capture_0_16_mv none none none none none none vref_capture_16_24_mv vref_capture_16_8_mv )

let times = vector(9)
let missed = vector(9) * 0
let errors = vector(9) * 0
let case = 1
while case le 9
  set figure = $figures[$&case]
  set tolerance = $tolerances[$&case]
  set window = $windows[$&case]
  alterparam code_from = $tos[$&case]
  alterparam cal_from = 1
  alterparam code_to = $tos[$&case]
  alterparam cal_to = 1
  reset
  op
  let final_now = v(vref)
  set final = $&final_now
  alterparam code_from = $froms[$&case]
  alterparam cal_from = $cals[$&case]
  reset
  let stop_time = 5e-6 + $window
  tran 20n $&stop_time
  let outside = (time gt 5e-6) * (abs(v(vref) - $final) gt $tolerance)
  let last = vecmax(outside * time)
  let stop = time[length(time) - 1]
  let index = case - 1
  let times[index] = 1e6 * (last - 5e-6) * (last gt 5e-6)
  let missed[index] = last ge stop - 1e-9
  if missed[index] gt 0
    echo "$figure = nan"
  else
    let shown = times[index]
    echo "$figure = $&shown"
  end

  * Error at the capture, interpolated between the two points around it
  let capture = $captures[$&case]
  if capture gt 0
    set capture_figure = $capture_figures[$&case]
    let capture_time = 5e-6 + capture
    let later = time ge capture_time
    let after = length(time) - mean(later) * length(later)
    let before = after - 1
    let share = (capture_time - time[before]) / (time[after] - time[before])
    let level = v(vref)[before] + share * (v(vref)[after] - v(vref)[before])
    let errors[index] = 1e3 * abs(level - $final)
    let shown = errors[index]
    echo "$capture_figure = $&shown"
  end
  let case = case + 1
end

* WORST ONE-CODE STEP
let vref_settle_step_us = vecmax(times[1,6])
if vecmax(missed[1,6]) gt 0
  echo "vref_settle_step_us = nan"
else
  echo "vref_settle_step_us = $&vref_settle_step_us"
end

* WORST CAPTURE ERROR
let vref_capture_mv = vecmax(errors)
echo "vref_capture_mv = $&vref_capture_mv"
.endc
.end
