irotrip_por falling and rising levels, hysteresis and static current

* SUPPLY
* Up to the corner supply and held for the current, then down to 0.9 V, through
* the falling level at 2 mV/ms to 0.4 V, and back up through the rising level
* at 2 mV/ms to 0.9 V. The buffer that por_n drives has its own copy of the
* supply, so the cell current is read alone.
.param fall_start = 2.2m
.param fall_end = {fall_start + 250m}
.param rise_end = {fall_end + 250m}
vsupply vdd 0 pwl(0 0 100u {vdd} 2m {vdd} {fall_start} 0.9 {fall_end} 0.4 {rise_end} 0.9 {rise_end + 100u} 1.0)
vsupply_load vdd_load 0 pwl(0 0 100u {vdd} 2m {vdd} {fall_start} 0.9 {fall_end} 0.4 {rise_end} 0.9 {rise_end + 100u} 1.0)

* CELL AND ITS LOAD
xdut vdd 0 por_n irotrip_por
xbuf_por_n por_n 0 0 vdd_load vdd_load por_n_l sky130_fd_sc_hd__buf_1

.save v(vdd) v(por_n) i(vsupply)
.control
tran 20u 503m

* CURRENT AT THE CORNER SUPPLY
meas tran idd avg i(vsupply) from=1.5m to=2m
let idd_na = -1e9 * idd
echo "idd_na = $&idd_na"

* LEVELS
* por_n is read against half the supply. Each window must hold exactly one edge.
let half = v(vdd) / 2
meas tran fall_at when v(por_n)=half fall=1 from=2.2m to=252.2m
meas tran rise_at when v(por_n)=half rise=1 from=252.2m to=502.2m
meas tran fall_v find v(vdd) at=$&fall_at
meas tran rise_v find v(vdd) at=$&rise_at
let hysteresis_mv = 1e3 * (rise_v - fall_v)
echo "hysteresis_mv = $&hysteresis_mv"

* EDGE COUNTS
let above = v(por_n) gt half
let count = length(above)
let last = count - 2
let edges = above[1, count - 1] - above[0, last]
let moments = time[1, count - 1]
let in_fall = (moments gt 2.2m) and (moments lt 252.2m)
let in_rise = (moments gt 252.2m) and (moments lt 502.2m)
let fall_edges = mean(abs(edges) * in_fall) * length(edges)
let rise_edges = mean(abs(edges) * in_rise) * length(edges)
echo "fall_edges = $&fall_edges"
echo "rise_edges = $&rise_edges"
.endc
.end
