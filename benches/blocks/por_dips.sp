irotrip_por through 200 us supply dips to 0.9 V and to 0.3 V

* SUPPLY
* Both dips have 1 us edges. The first must leave por_n high, the second must
* take it low until after the supply is back.
vsupply vdd 0 pwl(0 0 10u {vdd} 1m {vdd} 1.001m 0.9 1.201m 0.9 1.202m {vdd}
+ 2.5m {vdd} 2.501m 0.3 2.701m 0.3 2.702m {vdd} 3m {vdd})

* CELL AND ITS LOAD
xdut vdd 0 por_n irotrip_por
xbuf_por_n por_n 0 0 vdd vdd por_n_l sky130_fd_sc_hd__buf_1

.save v(vdd) v(por_n)
.control
tran 0.1u 3m

* DIP TO 0.9 V
* Lowest por_n over the supply from the start of the dip to 1.3 ms after it.
let share = v(por_n) / (v(vdd) + 1u)
meas tran keep_ratio min share from=1m to=2.5m

* DIP TO 0.3 V
* Time for which por_n is below half the supply in the 100 us after the supply
* is back above 0.9 V, and por_n at the end of the run.
let half = v(vdd) / 2
meas tran back_at when v(vdd)=0.9 rise=1 from=2.7m
let count = length(half)
let last = count - 2
let steps = time[1, count - 1] - time[0, last]
let moments = time[0, last]
let low = (v(por_n)[0, last] lt half[0, last]) * (moments ge back_at) * (moments lt back_at + 100u)
let clear_us = 1e6 * mean(low * steps) * length(steps)
echo "clear_us = $&clear_us"
meas tran end_ratio find share at=2.99m
.endc
.end
