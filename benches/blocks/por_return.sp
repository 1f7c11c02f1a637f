irotrip_por through a fall to 0 V and a return in tedge

* SUPPLY
* Power-up, then a fall to 0 V in 10 us, 50 us at 0 V and a return in tedge,
* with the cell's nodes left where a released cell had them.
.param tedge = 10u
.csparam back = {360u}
.csparam end_at = {650u + tedge}
.csparam run_end = {660u + tedge}
.csparam step = {tedge / 200}
vsupply vdd 0 pwl(0 0 10u {vdd} 300u {vdd} 310u 0 360u 0 {360u + tedge} {vdd} {660u + tedge} {vdd})

* CELL AND ITS LOAD
xdut vdd 0 por_n irotrip_por
xbuf_por_n por_n 0 0 vdd vdd por_n_l sky130_fd_sc_hd__buf_1

.save v(vdd) v(por_n_l)
.control
tran 0.05u $&run_end 0 $&step

* CLEAR ON THE RETURN
* The lowest supply from 0.5 V up at which the buffered por_n, as the logic
* sees it, is below 0.1 of VDD on the return, and its share at the end.
let share = v(por_n_l) / (v(vdd) + 1u)
let low = (time ge $&back) * (share lt 0.1) * (v(vdd) ge 0.5)
let clear_v = vecmin(v(vdd) * low + 9 * (1 - low))
meas tran end_ratio find share at=$&end_at
echo "clear_v = $&clear_v"
.endc
.end
