irotrip_logic held-code wrapper, levels before and after held_at
.include "$ROOT/logic/irotrip_logic_held.spice"
.param held_code = 19
.param held_at = 20u

* SUPPLY AND INPUTS
vsupply vdd 0 {vdd}
vclock clock_s 0 0
xbuf_clk clock_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
xbuf_en vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbuf_por_n vdd 0 0 vdd vdd por_n sky130_fd_sc_hd__buf_1
xbuf_bias_ok vdd 0 0 vdd vdd bias_ok sky130_fd_sc_hd__buf_1
xbuf_good vdd 0 0 vdd vdd good sky130_fd_sc_hd__buf_1

* WRAPPER AND OUTPUT BUFFERS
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

.save v(trim0_a) v(trim1_a) v(trim2_a) v(trim3_a) v(trim4_a)
+ v(cal_mode_a) v(hyst_en_a) v(hyst_force_a) v(cal_done_a)
.tran 100n 40u

* CODE AND FLAGS EITHER SIDE OF HELD_AT
.meas tran bit0_before find v(trim0_a) at=10u
.meas tran bit1_before find v(trim1_a) at=10u
.meas tran bit2_before find v(trim2_a) at=10u
.meas tran bit3_before find v(trim3_a) at=10u
.meas tran bit4_before find v(trim4_a) at=10u
.meas tran code_before param='(bit0_before > 0.5 * vdd) + 2 * (bit1_before > 0.5 * vdd) + 4 * (bit2_before > 0.5 * vdd) + 8 * (bit3_before > 0.5 * vdd) + 16 * (bit4_before > 0.5 * vdd)'
.meas tran flags_before max par('v(cal_mode_a) + v(hyst_en_a) + v(hyst_force_a) + v(cal_done_a)') from=1u to=19u
.meas tran bit0 find v(trim0_a) at=30u
.meas tran bit1 find v(trim1_a) at=30u
.meas tran bit2 find v(trim2_a) at=30u
.meas tran bit3 find v(trim3_a) at=30u
.meas tran bit4 find v(trim4_a) at=30u
.meas tran code param='(bit0 > 0.5 * vdd) + 2 * (bit1 > 0.5 * vdd) + 4 * (bit2 > 0.5 * vdd) + 8 * (bit3 > 0.5 * vdd) + 16 * (bit4 > 0.5 * vdd)'
.meas tran cal_done_after find v(cal_done_a) at=30u
.meas tran hyst_en_after find v(hyst_en_a) at=30u
.meas tran cal_mode_after find v(cal_mode_a) at=30u
.meas tran hyst_force_after find v(hyst_force_a) at=30u
.end
