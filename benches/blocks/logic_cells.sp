irotrip_logic as kit cells at transistor level, power-up and one search
.include "$ROOT/logic/irotrip_logic_cells.spice"

* SUPPLY AND INPUTS
* The clock has 1 ns edges, and every corner of it is written out. ngspice
* loses some breakpoints of a periodic pulse source to round-off and then
* crosses a clock edge in one step of 40 to 60 ns, in which some flops take
* new data, so the kit-cell search goes wrong in simulation only.
vsupply vdd 0 pwl(0 0 10u {vdd})
vclock clock_s 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0 15u 0 15.001u {vdd} 20u {vdd} 20.001u 0 25u 0 25.001u {vdd} 30u {vdd}
+ 30.001u 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0 45u 0 45.001u {vdd} 50u {vdd} 50.001u 0 55u 0 55.001u {vdd} 60u {vdd}
+ 60.001u 0 65u 0 65.001u {vdd} 70u {vdd} 70.001u 0 75u 0 75.001u {vdd} 80u {vdd} 80.001u 0 85u 0 85.001u {vdd} 90u {vdd}
+ 90.001u 0 95u 0 95.001u {vdd} 100u {vdd} 100.001u 0 105u 0 105.001u {vdd} 110u {vdd} 110.001u 0 115u 0 115.001u {vdd} 120u {vdd}
+ 120.001u 0 125u 0 125.001u {vdd} 130u {vdd} 130.001u 0 135u 0 135.001u {vdd} 140u {vdd} 140.001u 0 145u 0 145.001u {vdd} 150u {vdd}
+ 150.001u 0 155u 0 155.001u {vdd} 160u {vdd} 160.001u 0 165u 0 165.001u {vdd} 170u {vdd} 170.001u 0 175u 0 175.001u {vdd} 180u {vdd}
+ 180.001u 0 185u 0 185.001u {vdd} 190u {vdd} 190.001u 0 195u 0 195.001u {vdd} 200u {vdd} 200.001u 0 205u 0 205.001u {vdd} 210u {vdd}
+ 210.001u 0 215u 0 215.001u {vdd} 220u {vdd} 220.001u 0 225u 0 225.001u {vdd} 230u {vdd} 230.001u 0 235u 0 235.001u {vdd} 240u {vdd}
+ 240.001u 0 245u 0 245.001u {vdd} 250u {vdd} 250.001u 0 255u 0 255.001u {vdd} 260u {vdd} 260.001u 0 265u 0 265.001u {vdd} 270u {vdd}
+ 270.001u 0 275u 0 275.001u {vdd} 280u {vdd} 280.001u 0 285u 0 285.001u {vdd} 290u {vdd} 290.001u 0 295u 0 295.001u {vdd} 300u {vdd}
+ 300.001u 0 305u 0 305.001u {vdd} 310u {vdd} 310.001u 0 315u 0 315.001u {vdd} 320u {vdd} 320.001u 0 325u 0 325.001u {vdd} 330u {vdd}
+ 330.001u 0 335u 0 335.001u {vdd} 340u {vdd} 340.001u 0 345u 0 345.001u {vdd} 350u {vdd} 350.001u 0 355u 0 355.001u {vdd} 360u {vdd}
+ 360.001u 0 365u 0 365.001u {vdd} 370u {vdd} 370.001u 0 375u 0 375.001u {vdd} 380u {vdd} 380.001u 0 385u 0 385.001u {vdd} 390u {vdd}
+ 390.001u 0 395u 0 395.001u {vdd} 400u {vdd} 400.001u 0 405u 0 405.001u {vdd} 410u {vdd} 410.001u 0 415u 0 415.001u {vdd} 420u {vdd}
+ 420.001u 0 425u 0 425.001u {vdd} 430u {vdd} 430.001u 0 435u 0 435.001u {vdd} 440u {vdd} 440.001u 0 445u 0 445.001u {vdd} 450u {vdd}
+ 450.001u 0 455u 0 455.001u {vdd} 460u {vdd} 460.001u 0 465u 0 465.001u {vdd} 470u {vdd} 470.001u 0 475u 0 475.001u {vdd} 480u {vdd}
+ 480.001u 0)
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
.tran 1u 500u 0 0.1u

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
