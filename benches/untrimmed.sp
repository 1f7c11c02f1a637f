irotrip untrimmed: falling trip with the mid code held and no calibration
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_held.spice
.param held_code=16 held_at=50u

* SUPPLY
* Up to 1.85 V, then down at 2 mV/ms through every trip that the mismatch spread allows (four times the
* stretch row's sigma either side of 1.62 V).
vsupply vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 200u 1.85 300u 1.85 200.3m 1.45)

* CHIP SIDE
ven en_src 0 pwl(0 0 20u 0 20.1u 1.8)
ren en_src en 10k
rclk clk 0 1k
vcal cal_src 0 0
rcal cal_src vcal 10k

* MONITOR
.include dut.spice

.save v(vdd) v(rst_n)
.control
tran 1u 200.3m 0 100u
meas tran released when v(rst_n)=0.9 rise=1
meas tran fall_v find v(vdd) when v(rst_n)=0.8 fall=1 from=400u
.endc
.end
