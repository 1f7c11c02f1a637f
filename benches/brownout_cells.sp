irotrip brown-out into the power-on zone with the logic as kit cells at transistor level
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_cells.spice
.include clock.spice
* Device bypass is off: with it, a dip to 0.85 V at ss_cold flipped the done flop of the kit cells,
* which held without it.
.options klu bypass=0

* SUPPLY
* Power-up and search, then one dip to {dip} with edges of {tedge}, held 100 us,
* and 300 us at the corner supply.
.param tdip = 600u dip = 0.5 tedge = 20u
.csparam back_at = {tdip + 2 * tedge + 100u}
.csparam read_at = {tdip + 2 * tedge + 400u}
.csparam run_end = {tdip + 2 * tedge + 410u}
vsupply vdd 0 pwl(0 0 10u {vdd} {tdip} {vdd} {tdip + tedge} {dip}
+ {tdip + tedge + 100u} {dip} {tdip + 2 * tedge + 100u} {vdd} {tdip + 2 * tedge + 410u} {vdd})

* CHIP SIDE
* CLK and EN come from kit buffers on the monitored supply, as the chip's own
* logic would drive them, so both sag with the dip. The clock has 20 ns edges
* and stops at 480 us, and VCAL is removed at 500 us.
xclock clk_src irotrip_clock
xbuf_clk_src clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
ven en_src 0 pwl(0 0 60u 0 60.1u {vdd})
xbuf_en_src en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vcal cal_src 0 pwl(0 0.54 500u 0.54 501u 0)
rcal cal_src vcal 10k

* MONITOR
.include dut.spice

.save v(vdd) v(rst_n) v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.por_n)
.control
tran 0.1u $&run_end 0 2u

* LEVELS AGAINST HALF THE SUPPLY
let half = v(vdd) / 2
let code = (v(trim0) gt half) + 2 * (v(trim1) gt half) + 4 * (v(trim2) gt half) + 8 * (v(trim3) gt half) + 16 * (v(trim4) gt half)
let done = v(cal_done) gt half
let released = v(rst_n) gt half
let por_low = v(xdut.por_n) lt half

* BEFORE THE DIP
meas tran code_before find code at=580u
meas tran calibrated find done at=580u

* AFTER THE DIP
* Kept: the same code, CAL_DONE high and RST_N released again at the end.
* Cleared: code 0 and CAL_DONE low at the end, with RST_N low from the return
* of the supply on. Anything else is a mix, and nan without a finished search.
meas tran code_after find code at=$&read_at
meas tran done_after find done at=$&read_at
meas tran released_after find released at=$&read_at
meas tran released_peak max released from=$&back_at to=$&run_end
meas tran por_low_peak max por_low from=600u to=$&run_end
let kept = (code_after eq code_before) * (done_after gt 0.5) * (released_after gt 0.5)
let cleared = (code_after eq 0) * (done_after lt 0.5) * (released_peak lt 0.5)
if calibrated gt 0.5
  let mixed = 1 - kept - cleared
  echo "kept = $&kept"
  echo "cleared = $&cleared"
  echo "por_fell = $&por_low_peak"
  echo "mixed = $&mixed"
else
  echo "kept = nan"
  echo "cleared = nan"
  echo "por_fell = nan"
  echo "mixed = nan"
end
.endc
.end
