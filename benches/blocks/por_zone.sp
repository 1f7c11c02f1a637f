irotrip_por through one dip into the power-on zone

* SUPPLY
* One dip to dip with edges of tedge, held 100 us at the bottom, then 500 us at
* the corner supply.
.param dip = 0.6 tedge = 20u tdip = 1m
.csparam bottom = {tdip + tedge}
.csparam back_end = {tdip + 2 * tedge + 100u}
vsupply vdd 0 pwl(0 0 100u {vdd} {tdip} {vdd} {tdip + tedge} {dip}
+ {tdip + tedge + 100u} {dip} {tdip + 2 * tedge + 100u} {vdd} {tdip + 2 * tedge + 600u} {vdd})

* CELL AND ITS LOAD
xdut vdd 0 por_n irotrip_por
xbuf_por_n por_n 0 0 vdd vdd por_n_l sky130_fd_sc_hd__buf_1

.save v(vdd) v(por_n) v(xdut.memory) v(xdut.sense)
.control
tran 0.2u 2m
let share = v(por_n) / (v(vdd) + 1u)
meas tran por_min min share from=1m to=1.9m
meas tran memory_min min v(xdut.memory) from=1m to=1.9m
meas tran sense_min min v(xdut.sense) from=1m to=1.9m
meas tran por_end find share at=1.99m

* EDGES AND RELEASE
* por_n edges from the start of the dip on, time with por_n low, and the
* highest supply with por_n low once the bottom is reached, which is the
* supply at the release. A dip that keeps por_n high gives 0 edges and 0 V.
let count = length(share)
let last = count - 2
let moments = time[0, last]
let steps = time[1, count - 1] - moments
let after = moments ge 1m
let low = share[0, last] lt 0.5
let edges = mean(abs(low[1, last] - low[0, last - 1]) * after[1, last]) * (last)
let low_us = 1e6 * mean(low * after * steps) * length(steps)
let returning = moments ge $&bottom
let release_v = vecmax(v(vdd)[0, last] * low * returning)
echo "edges = $&edges"
echo "low_us = $&low_us"
echo "release_v = $&release_v"

* LATE FALL
* A fall of por_n after the supply is back races the comparator's release of
* RST_N, so the time from the end of the return edge to the first fall from
* the dip on is printed, 0 for a fall before it or none at all.
let falling = low * after
let first_fall = vecmin(moments * falling + 1 * (1 - falling))
let late_us = 1e6 * max(first_fall - $&back_end, 0) * (first_fall lt 1)
echo "late_us = $&late_us"
.endc
.end
