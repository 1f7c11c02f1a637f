irotrip_reset output edges into 1 pF

* SUPPLY AND INPUTS
vsupply vdd 0 {vdd}
vgood good_s 0 pwl(0 0 2u 0 2.01u {vdd} 6u {vdd} 6.01u 0)
xbuf_good good_s 0 0 vdd vdd good sky130_fd_sc_hd__buf_1
rcal_done cal_done vdd 10k
ren en vdd 10k

* RESET STAGE AND PIN LOAD
xreset vdd 0 good cal_done en rst_n irotrip_reset
cload rst_n 0 1p

.save v(good) v(rst_n)
.tran 1n 10u
.meas tran rise_start when v(rst_n)={0.1 * vdd} rise=1
.meas tran rise_end when v(rst_n)={0.9 * vdd} rise=1
.meas tran fall_start when v(rst_n)={0.9 * vdd} fall=1
.meas tran fall_end when v(rst_n)={0.1 * vdd} fall=1
.meas tran good_rise when v(good)={0.5 * vdd} rise=1
.meas tran good_fall when v(good)={0.5 * vdd} fall=1
.meas tran out_rise when v(rst_n)={0.5 * vdd} rise=1
.meas tran out_fall when v(rst_n)={0.5 * vdd} fall=1
.meas tran rise_ns param='1e9 * (rise_end - rise_start)'
.meas tran fall_ns param='1e9 * (fall_end - fall_start)'
.meas tran delay_rise_ns param='1e9 * (out_rise - good_rise)'
.meas tran delay_fall_ns param='1e9 * (out_fall - good_fall)'
.end
