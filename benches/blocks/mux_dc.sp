mux dc: leakage at the tap and reference nodes, and switch on-resistance

* SUPPLIES
vsup vdd 0 {vdd}

* BIAS STAND-IN
xbias_dio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 10n

* SOURCES
* The tap and the reference are held by bench sources, so their currents are the leakage.
vtap_src tap 0 {vdd/3}
vref_src vref 0 0.54
vcal_src vcal_src 0 0.54
rvcal vcal_src vcal 10k

* CONTROLS THROUGH KIT BUFFERS
vsel sel_src 0 0
rsel sel_src sel_in 10k
xbuf_cal sel_in 0 0 vdd vdd cal_mode sky130_fd_sc_hd__buf_1
rhyst_in hyst_in 0 10k
xbuf_en hyst_in 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
xbuf_force hyst_in 0 0 vdd vdd hyst_force sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xmux vdd 0 tap vcal vref cal_mode inp inm irotrip_mux
xcomparator vdd 0 vbp inp inm cal_mode hyst_en hyst_force good irotrip_comparator

* PROBE CURRENT FOR ON-RESISTANCE
iprobe inp 0 0

.control
* LEAKAGE, CAL_MODE LOW AND HIGH
op
let tap_low = abs(i(vtap_src))
let ref_low = abs(i(vref_src))
set tap_low = "$&tap_low"
set ref_low = "$&ref_low"
let vdd_now = v(vdd)
alter vsel dc = $&vdd_now
op
let tap_high = abs(i(vtap_src))
let ref_high = abs(i(vref_src))
let leak_tap = 1e12 * max($tap_low, tap_high)
let leak_ref = 1e12 * max($ref_low, ref_high)
set leak_tap = "$&leak_tap"
set leak_ref = "$&leak_ref"

* ON-RESISTANCE WITH 10 NA DRAWN FROM INP
alter iprobe dc = 10n
op
let ron_cal = (v(vcal) - v(inp)) / 10n
set ron_cal = "$&ron_cal"
alter vsel dc = 0
op
let ron_tap = (v(tap) - v(inp)) / 10n
let ron = 1e-3 * max($ron_cal, ron_tap)

echo "leak_tap_pa = $leak_tap"
echo "leak_ref_pa = $leak_ref"
echo "ron_kohm = $&ron"
.endc
.end
