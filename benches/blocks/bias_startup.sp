irotrip_bias start-up on supply ramps and bias_ok through a supply step

* SUPPLY
* Ramp from 0 V to vdd, hold, then 1.70 V and a step to 1.55 V with a 1 us edge.
.param tdrop = {tramp + 200u}
.param tstep = {tramp + 300u}
vsupply VDD 0 pwl(0 0 {tramp} {vdd} {tdrop} {vdd} {tdrop + 10u} 1.7 {tstep} 1.7 {tstep + 1u} 1.55)

* BIAS UNDER TEST WITH ITS MIRROR LOADS
xdut VDD 0 vbp vbn bias_ok irotrip_bias
vunit unit 0 0
xpload0 unit vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload1 0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload2 0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload3 0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload4 0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload5 0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnload0 VDD vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnload1 VDD vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_vbp vbp 0 100f $ estimated wire load
cwire_vbn vbn 0 50f $ estimated wire load
xbuf_ok bias_ok 0 0 VDD VDD bias_ok_l sky130_fd_sc_hd__buf_1

* The step is kept at 0.5 us on the slow ramp too, so the 1 us edge is resolved.
.tran 0.5u {tramp + 400u}

.control
save i(vunit) v(VDD) v(bias_ok)

* DC CURRENT OVER THE SUPPLY, 10 MV GRID
dc vsupply 0 2 0.01
let reference = i(vunit)

* RAMP
run
linearize i(vunit) v(VDD) v(bias_ok)
let supply = v(VDD)
let current = i(vunit)
let count = length(time)
let drop = time[count - 1] - 200u
let edge = drop + 100u
let k = 0
let passed = -1
let last_out = -1
while k < count
  if time[k] < drop
    if supply[k] ge 1.2
      if passed < 0
        let passed = time[k]
      end
      let index = floor(supply[k] / 0.01)
      let fraction = supply[k] / 0.01 - index
      let target = dc1.reference[index] + fraction * (dc1.reference[index + 1] - dc1.reference[index])
      if abs(current[k] - target) > 0.1 * abs(target)
        let last_out = time[k]
      end
    end
  end
  let k = k + 1
end
let bias_settle_us = 1e6 * (last_out - passed) * (last_out ge passed)
echo "bias_settle_us = $&bias_settle_us"

* BIAS_OK THROUGH THE 1.70 TO 1.55 V STEP
* Taken from the start of the edge, because a glitch of any length restarts the logic.
let after = time ge edge
let share = v(bias_ok) / (supply + 1e-3)
let bias_ok_step_min_ratio = vecmin(share * after + 2 * (1 - after))
echo "bias_ok_step_min_ratio = $&bias_ok_step_min_ratio"
.endc
.end
