irotrip_bias unit current, supply range, return ratio and bias_ok threshold

* SUPPLY
vsupply VDD 0 {vdd}

* BIAS UNDER TEST WITH ITS MIRROR LOADS
* Six pMOS units hang on vbp and two nMOS units on vbn in the monitor. One pMOS
* copy drains through an ammeter to read the unit current, and vcell reads the
* cell's own supply current.
vcell VDD vdd_cell 0
xdut vdd_cell 0 vbp vbn bias_ok irotrip_bias
vunit unit 0 0
xpload0 unit vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload1 0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload2 0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload3 0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload4 0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpload5 0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnload0 VDD vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnload1 VDD vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_vbp vbp 0 100f $ estimated wire load
cwire_vbn vbn 0 50f $ estimated wire load
xbuf_ok bias_ok 0 0 VDD VDD bias_ok_l sky130_fd_sc_hd__buf_1

* RETURN RATIO
* A second copy has vbp held at the first copy's DC level through a long time
* constant, which opens the loop for AC. The return ratio follows from the
* impedance at vbn with the loop closed and open.
xopen VDD 0 vbp_open vbn_open bias_ok_open irotrip_bias
rhold vbp vbp_hold 1g
chold vbp_hold 0 1
ehold vbp_open 0 vbp_hold 0 1
xpopen0 0 vbp_open VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnopen0 VDD vbn_open 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnopen1 VDD vbn_open 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_open vbn_open 0 50f $ estimated wire load
iprobe 0 vbn dc 0 ac 1p
iprobe_open 0 vbn_open dc 0 ac 1p

.control
save i(vunit) i(vcell) v(vbn) v(vbn_open) v(VDD) v(bias_ok) v(vbp) v(vbp_open)

* UNIT CURRENT AT THE CORNER SUPPLY
op
let bias_unit_na = 1e9 * i(vunit)
echo "bias_unit_na = $&bias_unit_na"
let bias_current_na = 1e9 * i(vcell)
echo "bias_current_na = $&bias_current_na"
let check = v(vbp_open) - v(vbp)
let bias_open_error_mv = 1e3 * check
echo "bias_open_error_mv = $&bias_open_error_mv"

* RETURN RATIO AT 10 HZ
ac dec 5 10 100
let closed = mag(v(vbn))
let opened = mag(v(vbn_open))
let ratio = 1 - opened / closed
let bias_return_ratio = ratio[0]
echo "bias_return_ratio = $&bias_return_ratio"

* CURRENT OVER THE SUPPLY RANGE AND BIAS_OK THRESHOLD
dc vsupply 0 1.95 0.01
let supply = v(VDD)
let current = i(vunit)
let window = (supply gt 1.195) * (supply lt 1.955)
let bias_unit_min_na = 1e9 * vecmin(current * window + 1 * (1 - window))
let bias_unit_max_na = 1e9 * vecmax(current * window)
echo "bias_unit_min_na = $&bias_unit_min_na"
echo "bias_unit_max_na = $&bias_unit_max_na"
* Below about 0.5 V every device is in leakage and bias_ok may float up with
* VDD, so the threshold is the supply above which bias_ok stays high.
let low = v(bias_ok) lt 0.5 * supply
let bias_ok_on_v = vecmax(supply * low) + 0.01
echo "bias_ok_on_v = $&bias_ok_on_v"
let bias_ok_0v7_v = v(bias_ok)[70]
let bias_ok_1v55_v = v(bias_ok)[155]
echo "bias_ok_0v7_v = $&bias_ok_0v7_v"
echo "bias_ok_1v55_v = $&bias_ok_1v55_v"
.endc
.end
