irotrip idle: monitor-mode supply current with the logic as kit cells at transistor level
.include ../top/irotrip.spice
.include ../logic/irotrip_logic_cells.spice

* SUPPLY AND CHIP SIDE
* The clock has 20 ns edges and stops at 480 us, some 40 us after CAL_DONE, since every cycle of
* the kit cells costs seconds. Its PWL carries a corner every 1 ns along each edge to keep ngspice's
* step short wherever the buffers switch.
.include clock.spice
.options klu bypass=1
vsupply vdd 0 pwl(0 0 10u {vdd})
xclock clk_src irotrip_clock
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
