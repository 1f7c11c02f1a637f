irotrip_vref code sweeps at the run temperature and at 27 C, half step, line change and current

* SUPPLY
vsupply VDD 0 {vdd}
vcell VDD vdd_cell 0

* TRIM AND CAL_MODE DRIVERS
* The code sweeps as a voltage and the bench decodes it into bit levels at the
* supply, so one DC sweep covers all 32 codes.
vcode code 0 0
vcalsel calsel 0 0
bcal cal_in 0 v = v(VDD) * v(calsel)
btrim0 trim0_in 0 v = v(VDD) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
btrim1 trim1_in 0 v = v(VDD) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 trim2_in 0 v = v(VDD) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 trim3_in 0 v = v(VDD) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
btrim4 trim4_in 0 v = v(VDD) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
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

* TEMPERATURE PROBE
* Reads back the temperature that each analysis really ran at.
btemp temp_c 0 v = temper

* REFERENCE AND ITS LOAD
xdut vdd_cell 0 trim0 trim1 trim2 trim3 trim4 cal_mode vref irotrip_vref
cwire vref 0 50f $ estimated wire load
xinput VDD vref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator input gate

.control
save v(vref) v(VDD) v(temp_c) i(vcell)

* CODE SWEEP AT THE RUN TEMPERATURE
dc vcode 0 31 1
let vref_all = v(vref)
let supply_all = i(vcell)
let temp_all = v(temp_c)
let run_temp = temp_all[0]
let steps = vref_all[1,31] - vref_all[0,30]
let vref_code0_v = vref_all[0]
let vref_mid_v = vref_all[16]
let vref_code31_v = vref_all[31]
let vref_step_min_mv = 1e3 * vecmin(steps)
let vref_step_max_mv = 1e3 * vecmax(steps)
let vref_range_low_mv = 1e3 * (vref_all[16] - vref_all[0])
let vref_range_high_mv = 1e3 * (vref_all[31] - vref_all[16])
let vref_cover_low_mv = 1e3 * (0.54 - vref_all[1])
let vref_cover_high_mv = 1e3 * (vref_all[30] - 0.54)
let falling = steps le 0
let vref_nonmonotonic = mean(falling) * length(falling)
let vref_idd_na = 1e9 * supply_all[16]
print vref_all
echo "vref_run_temp_c = $&run_temp"
echo "vref_code0_v = $&vref_code0_v"
echo "vref_mid_v = $&vref_mid_v"
echo "vref_code31_v = $&vref_code31_v"
echo "vref_step_min_mv = $&vref_step_min_mv"
echo "vref_step_max_mv = $&vref_step_max_mv"
echo "vref_range_low_mv = $&vref_range_low_mv"
echo "vref_range_high_mv = $&vref_range_high_mv"
echo "vref_nonmonotonic = $&vref_nonmonotonic"
echo "vref_cover_low_mv = $&vref_cover_low_mv"
echo "vref_cover_high_mv = $&vref_cover_high_mv"
echo "vref_idd_na = $&vref_idd_na"
let local_step = (vref_all[17] - vref_all[15]) / 2
set mid = "$&vref_mid_v"
set step = "$&local_step"
let supply_run = v(VDD)[0]
set supply = $&supply_run

* HALF STEP AT MID CODE
* The search keeps the code nearest VCAL only if this is half the local step.
alter vcode dc = 16
alter vcalsel dc = 1
op
let vref_half_step_mv = 1e3 * ($mid - v(vref))
let vref_half_step_ratio = vref_half_step_mv / (1e3 * $step)
echo "vref_half_step_mv = $&vref_half_step_mv"
echo "vref_half_step_ratio = $&vref_half_step_ratio"

* LINE CHANGE AT MID CODE
alter vcalsel dc = 0
alter vsupply dc = 1.95
op
set high = "$&v(vref)"
alter vsupply dc = 1.62
op
let vref_line_mv = 1e3 * ($high - v(vref))
echo "vref_line_mv = $&vref_line_mv"

* CODE SWEEP AT 27 C
* The same sample is swept again at 27 C, and each code's change is taken less
* the mid code's. The probe must show that the two sweeps ran at different
* temperatures and the same supply, or the drift figures are nan.
alter vsupply dc = $supply
option temp = 27
dc vcode 0 31 1
let reference_all = v(vref)
let reference_temp = v(temp_c)[0]
let reference_supply = v(VDD)[0]
echo "vref_reference_temp_c = $&reference_temp"
let shift = dc1.vref_all - reference_all
let drift = shift - shift[16]
let vref_drift_mv = 1e3 * vecmax(abs(drift))
let vref_mid_drift_mv = 1e3 * shift[16]
let same_supply = abs(reference_supply - dc1.supply_run) lt 1e-6
if abs(reference_temp - 27) lt 0.01 and abs(dc1.run_temp - reference_temp) gt 1 and same_supply gt 0
  echo "vref_drift_mv = $&vref_drift_mv"
  echo "vref_mid_drift_mv = $&vref_mid_drift_mv"
else
  echo "vref_drift_mv = nan"
  echo "vref_mid_drift_mv = nan"
end
.endc
.end
