irotrip_logic as kit cells at transistor level, power-up and one search
.include "$ROOT/logic/irotrip_logic_cells.spice"

* SUPPLY AND INPUTS
* The clock has 1 ns edges. With edges of 5 ns or more, ngspice's default
* step control crosses the buffered clock edge in one step and some flops
* take the new data, so the kit-cell search goes wrong in simulation only.
vsupply vdd 0 pwl(0 0 10u {vdd})
vclock clock_s 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
vbias bias_ok_s 0 pwl(0 0 15u 0 15.1u {vdd})
venable enable_s 0 pwl(0 0 40u 0 40.1u {vdd})
xbuf_clk clock_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
xbuf_en enable_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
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
xlogic vdd 0 clk en bias_ok good trim0 trim1 trim2 trim3 trim4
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
.tran 1u 430u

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
.end
