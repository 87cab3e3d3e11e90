* vcm_divider ratio, current and tap impedance

vsup top 0 {vdd}
xdivider top tap 0 vcm_divider
* three y gates of the mid-supply buffer, estimated
cgates tap 0 30f
itest 0 tap dc 0 ac 1

.control
op
let idiv_ua = -i(vsup)/1u
let tap_error_pct = (v(tap)/v(top) - 0.5)*100
print idiv_ua tap_error_pct
ac lin 1 1 1
let ztap_mohm = abs(v(tap))/1meg
print ztap_mohm
.endc

.end
