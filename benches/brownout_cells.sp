irotrip brown-outs into the power-on zone with the logic as kit cells at transistor level
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_cells.spice
.include clock_long.spice
.options klu bypass=1

* SUPPLY
* Power-up and search, then dips held 100 us, 1 ms apart: to 0.85, 0.75, 0.65,
* 0.55 and 0.50 V with 20 us edges, and to 0.50 V with 200 us edges.
vsupply vdd 0 pwl(0 0 10u {vdd}
+ 0.6m {vdd} 0.62m 0.85 0.72m 0.85 0.74m {vdd}
+ 1.6m {vdd} 1.62m 0.75 1.72m 0.75 1.74m {vdd}
+ 2.6m {vdd} 2.62m 0.65 2.72m 0.65 2.74m {vdd}
+ 3.6m {vdd} 3.62m 0.55 3.72m 0.55 3.74m {vdd}
+ 4.6m {vdd} 4.62m 0.50 4.72m 0.50 4.74m {vdd}
+ 5.6m {vdd} 5.8m 0.50 5.9m 0.50 6.1m {vdd} 6.8m {vdd})

* CHIP SIDE
* The chip runs the clock and offers VCAL only while CAL_DONE is low, and holds
* EN high, so a part that reports itself uncalibrated after a dip calibrates
* again before the next one. The clock has 20 ns edges at its source and is
* gated by a kit cell on the monitored supply, as the chip's own logic would
* gate it. VCAL's switch is the chip's, outside the monitor.
xclock clk_src irotrip_clock_long
xgate_clk cal_done clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__and2b_1
ven en_src 0 pwl(0 0 60u 0 60.1u {vdd})
xbuf_en_src en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
bcal cal_src 0 v = 0.54 * min(max(1 - 2 * v(cal_done) / max(v(vdd), 0.5), 0), 1)
rcal cal_src vcal 10k
ccal vcal 0 1p

* MONITOR
.include dut.spice

.save v(vdd) v(rst_n) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.por_n)
.control
tran 0.1u 6.8m 0 2u

* LEVELS AGAINST HALF THE SUPPLY
let half = v(vdd) / 2
let code = (v(trim0) gt half) + 2 * (v(trim1) gt half) + 4 * (v(trim2) gt half) + 8 * (v(trim3) gt half) + 16 * (v(trim4) gt half)
let done = v(cal_done) gt half
let released = v(rst_n) gt half
let por_low = v(xdut.por_n) lt half

* EACH DIP
* Before it, the part must be calibrated. 150 us after the supply is back, the
* dip has either kept the code with CAL_DONE high and RST_N released, or left
* code 0 and CAL_DONE low with RST_N low all along since the return. Anything
* else is a mix, and the figures are nan when the part was not calibrated.
let starts = vector(6)
let starts[0] = 0.6m
let starts[1] = 1.6m
let starts[2] = 2.6m
let starts[3] = 3.6m
let starts[4] = 4.6m
let starts[5] = 5.6m
let backs = starts + 140u
let backs[5] = 6.1m
let calibrated_all = 1
let index = 0
foreach label 085 075 065 055 050 slow
  let before = starts[index] - 20u
  let after = backs[index] + 150u
  let back = backs[index]
  let start = starts[index]
  meas tran code_before find code at=$&before
  meas tran done_before find done at=$&before
  meas tran code_after find code at=$&after
  meas tran done_after find done at=$&after
  meas tran released_after find released at=$&after
  meas tran released_peak max released from=$&back to=$&after
  meas tran por_fell max por_low from=$&start to=$&after
  let kept = (code_after eq code_before) * (done_after gt 0.5) * (released_after gt 0.5)
  let cleared = (code_after eq 0) * (done_after lt 0.5) * (released_peak lt 0.5)
  if done_before gt 0.5
    let mixed = 1 - kept - cleared
    echo "kept_$label = $&kept"
    echo "cleared_$label = $&cleared"
    echo "por_$label = $&por_fell"
    echo "mixed_$label = $&mixed"
  else
    let calibrated_all = 0
    echo "mixed_$label = nan"
  end
  let index = index + 1
end
echo "calibrated_all = $&calibrated_all"
.endc
.end
