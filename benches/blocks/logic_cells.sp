irotrip_logic as kit cells at transistor level, power-up and one search
.include "$ROOT/logic/irotrip_logic_cells.spice"

* SUPPLY AND INPUTS
* The clock has 20 ns edges. Its PWL carries a corner every 1 ns along each
* edge to keep ngspice's step short wherever the buffers switch; one step
* across the edge lets flops take data from their own clock edge.
.include "$ROOT/benches/clock.spice"
.options klu bypass=1
vsupply vdd 0 pwl(0 0 10u {vdd})
xclock clock_s irotrip_clock
vpor por_s 0 pwl(0 0 12u 0 12.1u {vdd} 482u {vdd} 482.1u 0 487u 0 487.1u {vdd})
vbias bias_ok_s 0 pwl(0 0 15u 0 15.1u {vdd} 445u {vdd} 445.1u 0 465u 0 465.1u {vdd})
venable enable_s 0 pwl(0 0 20u 0 20.1u {vdd} 430u {vdd} 430.1u 0 440u 0 440.1u {vdd})
xbuf_clk clock_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
xbuf_en enable_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbuf_por_n por_s 0 0 vdd vdd por_n sky130_fd_sc_hd__buf_1
xbuf_bias_ok bias_ok_s 0 0 vdd vdd bias_ok sky130_fd_sc_hd__buf_1
xbuf_good good_r 0 0 vdd vdd good sky130_fd_sc_hd__buf_1

* STAND-IN COMPARATOR
* VCAL is taken to lie between the references of codes 19 and 20, and the
* supply as good whenever the mux is on the divider.
bcompare good_b 0 v = v(vdd) * (1 - u(v(cal_mode_a) - 0.9) * u(u(v(trim0_a) - 0.9)
+ + 2 * u(v(trim1_a) - 0.9) + 4 * u(v(trim2_a) - 0.9) + 8 * u(v(trim3_a) - 0.9)
+ + 16 * u(v(trim4_a) - 0.9) - 19.5))
rcompare good_b good_r 100k
ccompare good_r 0 50f $ estimated wire load

* LOGIC AND OUTPUT BUFFERS
xlogic vdd 0 clk por_n en bias_ok good trim0 trim1 trim2 trim3 trim4
+ cal_mode hyst_en hyst_force cal_done irotrip_logic
xbuf_trim0 trim0 0 0 vdd vdd trim0_a sky130_fd_sc_hd__buf_1
xbuf_trim1 trim1 0 0 vdd vdd trim1_a sky130_fd_sc_hd__buf_1
xbuf_trim2 trim2 0 0 vdd vdd trim2_a sky130_fd_sc_hd__buf_1
xbuf_trim3 trim3 0 0 vdd vdd trim3_a sky130_fd_sc_hd__buf_1
xbuf_trim4 trim4 0 0 vdd vdd trim4_a sky130_fd_sc_hd__buf_1
xbuf_cal_mode cal_mode 0 0 vdd vdd cal_mode_a sky130_fd_sc_hd__buf_1
xbuf_hyst_en hyst_en 0 0 vdd vdd hyst_en_a sky130_fd_sc_hd__buf_1
xbuf_hyst_force hyst_force 0 0 vdd vdd hyst_force_a sky130_fd_sc_hd__buf_1
xbuf_cal_done cal_done 0 0 vdd vdd cal_done_a sky130_fd_sc_hd__buf_1

.save v(en) v(cal_done_a) v(cal_mode_a) v(hyst_en_a) v(hyst_force_a)
+ v(trim0_a) v(trim1_a) v(trim2_a) v(trim3_a) v(trim4_a)
.tran 1u 500u 0 2u

* SEARCH LENGTH AND KEPT CODE
.meas tran enable_at when v(en)={0.5 * vdd} rise=1
.meas tran done_at when v(cal_done_a)={0.5 * vdd} rise=1
.meas tran search_cycles param='ceil((done_at - enable_at) / 10u)'
.meas tran bit0 find v(trim0_a) at=425u
.meas tran bit1 find v(trim1_a) at=425u
.meas tran bit2 find v(trim2_a) at=425u
.meas tran bit3 find v(trim3_a) at=425u
.meas tran bit4 find v(trim4_a) at=425u
.meas tran code param='(bit0 > 0.5 * vdd) + 2 * (bit1 > 0.5 * vdd) + 4 * (bit2 > 0.5 * vdd) + 8 * (bit3 > 0.5 * vdd) + 16 * (bit4 > 0.5 * vdd)'

* LEVELS IN DONE
.meas tran hyst_en_done find v(hyst_en_a) at=425u
.meas tran hyst_force_done find v(hyst_force_a) at=425u
.meas tran cal_mode_done find v(cal_mode_a) at=425u

* HELD STATE
* EN low for 10 us and bias_ok low for 20 us with the clock running keep the
* code and CAL_DONE. por_n low for 5 us with the clock stopped clears them.
.meas tran kept0 find v(trim0_a) at=478u
.meas tran kept1 find v(trim1_a) at=478u
.meas tran kept2 find v(trim2_a) at=478u
.meas tran kept3 find v(trim3_a) at=478u
.meas tran kept4 find v(trim4_a) at=478u
.meas tran code_kept param='(kept0 > 0.5 * vdd) + 2 * (kept1 > 0.5 * vdd) + 4 * (kept2 > 0.5 * vdd) + 8 * (kept3 > 0.5 * vdd) + 16 * (kept4 > 0.5 * vdd)'
.meas tran done_low_min min v(cal_done_a) from=430u to=478u
.meas tran hyst_en_low_min min v(hyst_en_a) from=430u to=478u
.meas tran done_kept param='(done_low_min > 0.5 * vdd) * (hyst_en_low_min > 0.5 * vdd)'
.meas tran cleared0 find v(trim0_a) at=495u
.meas tran cleared1 find v(trim1_a) at=495u
.meas tran cleared2 find v(trim2_a) at=495u
.meas tran cleared3 find v(trim3_a) at=495u
.meas tran cleared4 find v(trim4_a) at=495u
.meas tran code_cleared param='(cleared0 > 0.5 * vdd) + 2 * (cleared1 > 0.5 * vdd) + 4 * (cleared2 > 0.5 * vdd) + 8 * (cleared3 > 0.5 * vdd) + 16 * (cleared4 > 0.5 * vdd)'
.meas tran done_after_clear max v(cal_done_a) from=486u to=500u
.meas tran done_cleared param='done_after_clear < 0.5 * vdd'
.end
