irotrip dip: a load pulls the supply to 1.2 V for 50 us during the first bit of the search
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_cosim.spice

* SUPPLY
* The dip covers the capture of the top bit. After calibration the trip is taken at 2 mV/ms.
vsupply vdd 0 pwl(0 0 10u {vdd} 125u {vdd} 126u 1.2 175u 1.2 176u {vdd} 2000u {vdd} 2100u 1.70 2200u 1.70
+ 72200u 1.56)

* CHIP SIDE
vclk clk_src 0 pulse(0 {vdd} 0 20n 20n 4.98u 10u 150)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 60u 0 60.1u {vdd})
ren en_src en 10k
vcal cal_src 0 pwl(0 0.54 1800u 0.54 1801u 0)
rcal cal_src vcal 10k

* MONITOR
.include dut.spice

.save v(vdd) v(rst_n) v(cal_done)
.control
tran 0.1u 72.2m 0 50u
meas tran calibrated_at when v(cal_done)=0.8 rise=1
meas tran trip_fall_v find v(vdd) when v(rst_n)=0.8 fall=1 from=2200u
.endc
.end
