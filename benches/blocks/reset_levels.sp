irotrip_reset output level over a slow supply ramp, and static current

* SUPPLIES
* One source for each instance, so each static current is read alone. The
* ramp passes 1.95 V before settling at the corner supply.
.param ramp = 1m
vsupply_good vdd_good 0 pwl(0 0 {ramp} 1.95 {ramp + 10u} {vdd})
vsupply_cal vdd_cal 0 pwl(0 0 {ramp} 1.95 {ramp + 10u} {vdd})
vsupply_en vdd_en 0 pwl(0 0 {ramp} 1.95 {ramp + 10u} {vdd})
vsupply_all vdd_all 0 pwl(0 0 {ramp} 1.95 {ramp + 10u} {vdd})
vsupply_float vdd_float 0 pwl(0 0 {ramp} 1.95 {ramp + 10u} {vdd})
vsupply_high vdd_high 0 pwl(0 0 {ramp} 1.95 {ramp + 10u} {vdd})

* ONE INPUT LOW
rgood_low good_a 0 10k
rcal_high_a cal_a vdd_good 10k
ren_high_a en_a vdd_good 10k
xreset_good vdd_good 0 good_a cal_a en_a rst_good irotrip_reset
cload_good rst_good 0 1p

rgood_high_b good_b vdd_cal 10k
rcal_low cal_b 0 10k
ren_high_b en_b vdd_cal 10k
xreset_cal vdd_cal 0 good_b cal_b en_b rst_cal irotrip_reset
cload_cal rst_cal 0 1p

rgood_high_c good_c vdd_en 10k
rcal_high_c cal_c vdd_en 10k
ren_low en_c 0 10k
xreset_en vdd_en 0 good_c cal_c en_c rst_en irotrip_reset
cload_en rst_en 0 1p

* ALL INPUTS LOW
rgood_low_d good_d 0 10k
rcal_low_d cal_d 0 10k
ren_low_d en_d 0 10k
xreset_all vdd_all 0 good_d cal_d en_d rst_all irotrip_reset
cload_all rst_all 0 1p

* GOOD FLOATING LOW
* A collapsed comparator leaves good high-impedance near ground.
rgood_float good_e 0 1g
rcal_high_e cal_e vdd_float 10k
ren_high_e en_e vdd_float 10k
xreset_float vdd_float 0 good_e cal_e en_e rst_float irotrip_reset
cload_float rst_float 0 1p

* ALL INPUTS HIGH
rgood_high_f good_f vdd_high 10k
rcal_high_f cal_f vdd_high 10k
ren_high_f en_f vdd_high 10k
xreset_high vdd_high 0 good_f cal_f en_f rst_high irotrip_reset
cload_high rst_high 0 1p

.save v(vdd_good) v(vdd_cal) v(vdd_en) v(vdd_all) v(vdd_float) v(vdd_high)
+ v(rst_good) v(rst_cal) v(rst_en) v(rst_all) v(rst_float) v(rst_high)
+ i(vsupply_good) i(vsupply_cal) i(vsupply_en) i(vsupply_all) i(vsupply_float) i(vsupply_high)
.tran 2u 1.4m

* LOW LEVEL FROM 0.9 V UP
* The ramp is linear, so VDD passes 0.9 V at 0.9/1.95 of it.
.meas tran ratio_good max par('v(rst_good) / v(vdd_good)') from={0.9 / 1.95 * ramp} to=1.4m
.meas tran ratio_cal max par('v(rst_cal) / v(vdd_cal)') from={0.9 / 1.95 * ramp} to=1.4m
.meas tran ratio_en max par('v(rst_en) / v(vdd_en)') from={0.9 / 1.95 * ramp} to=1.4m
.meas tran ratio_all max par('v(rst_all) / v(vdd_all)') from={0.9 / 1.95 * ramp} to=1.4m
.meas tran ratio_float max par('v(rst_float) / v(vdd_float)') from={0.9 / 1.95 * ramp} to=1.4m
.meas tran low_ratio param='max(max(max(ratio_good, ratio_cal), max(ratio_en, ratio_all)), ratio_float)'
.meas tran high_ratio min par('v(rst_high) / v(vdd_high)') from={0.9 / 1.95 * ramp} to=1.4m

* STATIC CURRENT AT THE CORNER SUPPLY
.meas tran idd_good avg par('-i(vsupply_good)') from=1.2m to=1.4m
.meas tran idd_cal avg par('-i(vsupply_cal)') from=1.2m to=1.4m
.meas tran idd_en avg par('-i(vsupply_en)') from=1.2m to=1.4m
.meas tran idd_all avg par('-i(vsupply_all)') from=1.2m to=1.4m
.meas tran idd_float avg par('-i(vsupply_float)') from=1.2m to=1.4m
.meas tran idd_high avg par('-i(vsupply_high)') from=1.2m to=1.4m
.meas tran idd_na param='1e9 * max(max(max(idd_good, idd_cal), max(idd_en, idd_all)), max(idd_float, idd_high))'
.end
