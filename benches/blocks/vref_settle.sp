irotrip_vref settling after code changes

* SUPPLY
vsupply VDD 0 {vdd}

* CODE SEQUENCE 0, 16, 8, 31, 0
* Edges of 5 ns into each buffer, with a code held 60 us after each change.
.param tr = 5n
vtrim0 trim0_in 0 pwl(0 0 170u 0 {170u+tr} {vdd} 230u {vdd} {230u+tr} 0)
vtrim1 trim1_in 0 pwl(0 0 170u 0 {170u+tr} {vdd} 230u {vdd} {230u+tr} 0)
vtrim2 trim2_in 0 pwl(0 0 170u 0 {170u+tr} {vdd} 230u {vdd} {230u+tr} 0)
vtrim3 trim3_in 0 pwl(0 0 110u 0 {110u+tr} {vdd} 230u {vdd} {230u+tr} 0)
vtrim4 trim4_in 0 pwl(0 0 50u 0 {50u+tr} {vdd} 110u {vdd} {110u+tr} 0 170u 0 {170u+tr} {vdd} 230u {vdd} {230u+tr} 0)
vcal cal_a 0 0
rtrim0 trim0_in trim0_a 1k
rtrim1 trim1_in trim1_a 1k
rtrim2 trim2_in trim2_a 1k
rtrim3 trim3_in trim3_a 1k
rtrim4 trim4_in trim4_a 1k
xbuf0 trim0_a 0 0 VDD VDD trim0 sky130_fd_sc_hd__buf_1
xbuf1 trim1_a 0 0 VDD VDD trim1 sky130_fd_sc_hd__buf_1
xbuf2 trim2_a 0 0 VDD VDD trim2 sky130_fd_sc_hd__buf_1
xbuf3 trim3_a 0 0 VDD VDD trim3 sky130_fd_sc_hd__buf_1
xbuf4 trim4_a 0 0 VDD VDD trim4 sky130_fd_sc_hd__buf_1
xbufcal cal_a 0 0 VDD VDD cal_mode sky130_fd_sc_hd__buf_1

* REFERENCE AND ITS LOAD
xdut VDD 0 trim0 trim1 trim2 trim3 trim4 cal_mode vref irotrip_vref
cwire vref 0 50f $ estimated wire load
xinput VDD vref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator input gate

.control
save v(vref) i(vsupply)
tran 20n 290u

* SETTLING TO 0.5 MV OF THE VALUE AT THE END OF EACH WINDOW
let edges = vector(4)
let edges[0] = 50u
let edges[1] = 110u
let edges[2] = 170u
let edges[3] = 230u
let worst = 0
let window = 0
while window < 4
  let start = edges[window]
  let stop = start + 60u
  meas tran final find v(vref) at=$&stop
  let inside = (time gt start) * (time lt stop)
  let outside = inside * (abs(v(vref) - final) gt 0.5m)
  let last = vecmax(outside * time)
  let settle = (last - start) * (last gt start)
  if settle > worst
    let worst = settle
  end
  let window = window + 1
end
let vref_settle_us = 1e6 * worst
echo "vref_settle_us = $&vref_settle_us"
meas tran idd avg i(vsupply) from=30u to=50u
let vref_idd_na = -1e9 * idd
echo "vref_idd_na = $&vref_idd_na"
.endc
.end
