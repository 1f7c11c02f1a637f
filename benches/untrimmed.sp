irotrip untrimmed: falling trip with the mid code held and no calibration
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_held.spice
.param held_code=16 held_at=50u

* SUPPLY
* Up to 1.95 V, then down at 2 mV/ms through every trip that the mismatch spread allows.
vsupply vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 200u 1.95 300u 1.95 250.3m 1.45)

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
tran 1u 250.3m 0 50u
meas tran released when v(rst_n)=0.9 rise=1
meas tran fall_v find v(vdd) when v(rst_n)=0.8 fall=1 from=400u
.endc
.end
