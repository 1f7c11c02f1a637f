comparator alone: hysteresis of the drawn comparator in monitor mode

* SUPPLY AND BIAS STAND-IN
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
xbias_dio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 10n

* MONITOR MODE
* hyst_en high, cal_mode and hyst_force low.
rhyst_en vdd hyst_en 10k
rcal_mode cal_mode 0 10k
rhyst_force hyst_force 0 10k

* INPUTS
* inp ramps from 20 mV below inm to 20 mV above it and back at 20 mV/ms.
vref_src ref_src 0 0.54
rref_src ref_src inm 1meg
vin_src in_src 0 pwl(0 0.52 0.5m 0.52 2.5m 0.56 4.5m 0.52)
rin_src in_src inp 1meg

* DEVICE UNDER TEST
xcomparator vdd 0 vbp inp inm cal_mode hyst_en hyst_force good irotrip_comparator
cload good 0 5f

.control
save v(inp) v(inm) v(good) v(half)
tran 1u 4.5m
let diff = v(inp) - v(inm)
meas tran t_rise when v(good)=v(half) rise=1 from=0.5m to=2.5m
meas tran t_fall when v(good)=v(half) fall=1 from=2.5m to=4.5m
meas tran rise_mv find diff at=t_rise
meas tran fall_mv find diff at=t_fall
let hysteresis_mv = 1000 * (rise_mv - fall_mv)
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
