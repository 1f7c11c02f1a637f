divider alone: tap ratio and current of the drawn divider, unloaded

vsup vdd 0 {vdd}
xdivider vdd 0 tap mid irotrip_divider

.control
op
let tap_error = 1000 * (v(tap) - v(vdd) / 3)
let current = -1e9 * i(vsup)
echo "tap_error_mv = $&tap_error"
echo "current_na = $&current"
.endc
.end
