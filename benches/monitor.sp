irotrip monitor: power-up, calibration, EN toggle, supply step and slow trips
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_cosim.spice

* SUPPLY
* Both trips are approached at 2 mV/ms, the rising one over the whole window that the trip and hysteresis
* rows allow, the falling one from 1.69 V, 30 mV above its window.
vsupply vdd 0 pwl(0 0 10u {vdd} 800u {vdd} 900u 1.70 1000u 1.70 1001u 1.55 1100u 1.55
+ 1150u 1.57 81150u 1.73 82150u 1.69 152150u 1.55)

* CHIP SIDE
* The clock runs until 600 us and then stops low, at any period from 8.33 to 12.5 us. VCAL is removed once
* the search is over.
.param tclk=10u
vclk clk_src 0 pulse(0 {vdd} 0 20n 20n {tclk/2 - 20n} {tclk} {floor(600u/tclk)})
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 60u 0 60.1u {vdd} 700u {vdd} 700.1u 0 750u 0 750.1u {vdd})
ren en_src en 10k
vcal cal_src 0 pwl(0 0.54 650u 0.54 651u 0)
rcal cal_src vcal 10k

* MONITOR
.include dut.spice

* At the default reltol the reference's settling after a code change carries about 0.3 mV of integration
* error, as much as the margin of some decisions at ss_cold and 120 kHz, and at 1e-4 the comparator's turn
* at the slow falling trip can still show a 20 ns runt on RST_N. Both are gone at 1e-5.
.options reltol=1e-5

.save v(vdd) v(rst_n) v(cal_done) v(en) v(clk) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.bias_ok)
.control
set wr_singlescale
set wr_vecnames
tran 1u 152.15m 0 50u
wrdata monitor.data v(vdd) v(rst_n) v(cal_done) v(en) v(clk) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.bias_ok)
.endc
.end
