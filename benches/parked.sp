irotrip parked: power-up to a supply between or below the trips, with the clock and VCAL present
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_cosim.spice

* SUPPLY AND CHIP SIDE
vsupply vdd 0 pwl(0 0 10u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 20n 20n 4.98u 10u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 60u 0 60.1u {vdd})
ren en_src en 10k
vcal cal_src 0 0.54
rcal cal_src vcal 10k

* MONITOR
.include dut.spice

.save v(vdd) v(rst_n)
.control
* One millisecond holds the power-up and two whole searches, each ended by a failed check.
tran 0.1u 1.0m 0 2u
meas tran rst_peak max v(rst_n) from=10u to=1.0m
meas tran supply find v(vdd) at=0.99m
let reset_peak_ratio = rst_peak / supply
print reset_peak_ratio
.endc
.end
