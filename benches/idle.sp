irotrip idle: monitor-mode supply current with the logic as kit cells at transistor level
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_cells.spice

* SUPPLY AND CHIP SIDE
* The clock has 1 ns edges. With edges of 5 ns or more the kit-cell flops took new data in some runs
* at transistor level.
vsupply vdd 0 pwl(0 0 10u {vdd})
* The clock stops at 480 us, some 40 us after CAL_DONE, since every cycle of the kit cells costs seconds.
* Every edge is written out, because ngspice loses some breakpoints of a periodic pulse source and then
* crosses an edge in one long step.
vclk clk_src 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0 15u 0 15.001u {vdd} 20u {vdd} 20.001u 0 25u 0
+ 25.001u {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0 45u 0 45.001u {vdd} 50u {vdd}
+ 50.001u 0 55u 0 55.001u {vdd} 60u {vdd} 60.001u 0 65u 0 65.001u {vdd} 70u {vdd} 70.001u 0 75u 0
+ 75.001u {vdd} 80u {vdd} 80.001u 0 85u 0 85.001u {vdd} 90u {vdd} 90.001u 0 95u 0 95.001u {vdd} 100u {vdd}
+ 100.001u 0 105u 0 105.001u {vdd} 110u {vdd} 110.001u 0 115u 0 115.001u {vdd} 120u {vdd} 120.001u 0 125u 0
+ 125.001u {vdd} 130u {vdd} 130.001u 0 135u 0 135.001u {vdd} 140u {vdd} 140.001u 0 145u 0 145.001u {vdd}
+ 150u {vdd} 150.001u 0 155u 0 155.001u {vdd} 160u {vdd} 160.001u 0 165u 0 165.001u {vdd} 170u {vdd}
+ 170.001u 0 175u 0 175.001u {vdd} 180u {vdd} 180.001u 0 185u 0 185.001u {vdd} 190u {vdd} 190.001u 0 195u 0
+ 195.001u {vdd} 200u {vdd} 200.001u 0 205u 0 205.001u {vdd} 210u {vdd} 210.001u 0 215u 0 215.001u {vdd}
+ 220u {vdd} 220.001u 0 225u 0 225.001u {vdd} 230u {vdd} 230.001u 0 235u 0 235.001u {vdd} 240u {vdd}
+ 240.001u 0 245u 0 245.001u {vdd} 250u {vdd} 250.001u 0 255u 0 255.001u {vdd} 260u {vdd} 260.001u 0 265u 0
+ 265.001u {vdd} 270u {vdd} 270.001u 0 275u 0 275.001u {vdd} 280u {vdd} 280.001u 0 285u 0 285.001u {vdd}
+ 290u {vdd} 290.001u 0 295u 0 295.001u {vdd} 300u {vdd} 300.001u 0 305u 0 305.001u {vdd} 310u {vdd}
+ 310.001u 0 315u 0 315.001u {vdd} 320u {vdd} 320.001u 0 325u 0 325.001u {vdd} 330u {vdd} 330.001u 0 335u 0
+ 335.001u {vdd} 340u {vdd} 340.001u 0 345u 0 345.001u {vdd} 350u {vdd} 350.001u 0 355u 0 355.001u {vdd}
+ 360u {vdd} 360.001u 0 365u 0 365.001u {vdd} 370u {vdd} 370.001u 0 375u 0 375.001u {vdd} 380u {vdd}
+ 380.001u 0 385u 0 385.001u {vdd} 390u {vdd} 390.001u 0 395u 0 395.001u {vdd} 400u {vdd} 400.001u 0 405u 0
+ 405.001u {vdd} 410u {vdd} 410.001u 0 415u 0 415.001u {vdd} 420u {vdd} 420.001u 0 425u 0 425.001u {vdd}
+ 430u {vdd} 430.001u 0 435u 0 435.001u {vdd} 440u {vdd} 440.001u 0 445u 0 445.001u {vdd} 450u {vdd}
+ 450.001u 0 455u 0 455.001u {vdd} 460u {vdd} 460.001u 0 465u 0 465.001u {vdd} 470u {vdd} 470.001u 0 475u 0
+ 475.001u {vdd} 480u {vdd} 480.001u 0)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 60u 0 60.1u {vdd})
ren en_src en 10k
vcal cal_src 0 pwl(0 0.54 500u 0.54 501u 0)
rcal cal_src vcal 10k

* MONITOR
.include dut.spice

.save v(vdd) v(rst_n) v(cal_done) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 1.0m 0 2u
wrdata idle.data v(vdd) v(rst_n) v(cal_done)
meas tran idd_a avg i(vsupply) from=0.8m to=1.0m
let idd_na = -1e9 * idd_a
print idd_na
.endc
.end
