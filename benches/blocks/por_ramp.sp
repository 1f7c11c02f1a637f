irotrip_por on a power-up ramp from 0 V in tramp
.param tramp=1m
.csparam run_end={2 * tramp + 200u}
.csparam end_at={2 * tramp + 190u}
.csparam step={tramp / 2000}

* SUPPLY, CELL AND ITS LOAD
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
xdut vdd 0 por_n irotrip_por
xbuf_por_n por_n 0 0 vdd vdd por_n_l sky130_fd_sc_hd__buf_1

.save v(vdd) v(por_n)
.control
tran $&step $&run_end

* From VDD = 0.5 V on, por_n must be low first, rise once, and end high.
let share = v(por_n) / (v(vdd) + 1u)
meas tran start_at when v(vdd)=0.5 rise=1
meas tran start_ratio find share at=$&start_at
meas tran end_ratio find share at=$&end_at

let count = length(share)
let last = count - 2
let moments = time[0, last]
let after = moments ge start_at
let above = share gt 0.5
let edges = mean(abs(above[1, count - 1] - above[0, last]) * after) * length(moments)
echo "edges = $&edges"

* Time for which por_n is low with VDD above 0.5 V
let steps = time[1, count - 1] - time[0, last]
let held_us = 1e6 * mean((1 - above[0, last]) * after * steps) * length(steps)
echo "held_us = $&held_us"
.endc
.end
