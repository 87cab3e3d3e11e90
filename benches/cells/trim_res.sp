* trim_res resistance at codes 0, 13 and 31, switch resistance and leakage at vdd/2

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh high 0 {vdd}

* code 0, every switch closed
vend0 a0 mid dc 0 ac 1
xcode0 a0 mid low0 low0 low0 low0 low0 vdd 0 trim_res
rlow0 low0 0 1k

* code 13 = 01101
vend13 a13 mid dc 0 ac 1
xcode13 a13 mid low13 high13 high13 low13 high13 vdd 0 trim_res
rlow13 low13 0 1k
rhigh13 high13 high 1k

* code 31, every switch open
vend31 a31 mid dc 0 ac 1
xcode31 a31 mid high31 high31 high31 high31 high31 vdd 0 trim_res
rhigh31 high31 high 1k

.control
* r0 in MOhm, must equal r0 of the trim_res cell source
let nominal = 8.028

* junction and gate leakage into the line, with both ends at vdd/2
op
let leak_max_pa = max(max(abs(i(vend0)), abs(i(vend13))), abs(i(vend31)))/1p
print leak_max_pa

* small-signal resistance at 1 Hz, where the body capacitance does not count
ac lin 1 1 1
let r0_mohm = 1/mag(i(vend0))/1meg
let r13_mohm = 1/mag(i(vend13))/1meg
let r31_mohm = 1/mag(i(vend31))/1meg
let r0_error_pct = (r0_mohm/(nominal*0.76) - 1)*100
let r13_error_pct = (r13_mohm/(nominal*(0.76 + 0.015484*13)) - 1)*100
let r31_error_pct = (r31_mohm/(nominal*(0.76 + 0.015484*31)) - 1)*100
let ratio0_error_pct = (r0_mohm/r31_mohm/(0.76/(0.76 + 0.015484*31)) - 1)*100
let ratio13_error_pct = (r13_mohm/r31_mohm/((0.76 + 0.015484*13)/(0.76 + 0.015484*31)) - 1)*100
print r0_mohm r13_mohm r31_mohm
print r0_error_pct r13_error_pct r31_error_pct ratio0_error_pct ratio13_error_pct

* each switch from the drop across its segment, closed and open
let on4 = mag(v(xcode0.k5) - v(xcode0.k4))/mag(i(vend0))
let on3 = mag(v(xcode0.k4) - v(xcode0.k3))/mag(i(vend0))
let on2 = mag(v(xcode0.k3) - v(xcode0.k2))/mag(i(vend0))
let on1 = mag(v(xcode0.k2) - v(xcode0.k1))/mag(i(vend0))
let on0 = mag(v(xcode0.k1) - v(mid))/mag(i(vend0))
let off4 = mag(v(xcode31.k5) - v(xcode31.k4))/mag(i(vend31))
let off3 = mag(v(xcode31.k4) - v(xcode31.k3))/mag(i(vend31))
let off2 = mag(v(xcode31.k3) - v(xcode31.k2))/mag(i(vend31))
let off1 = mag(v(xcode31.k2) - v(xcode31.k1))/mag(i(vend31))
let off0 = mag(v(xcode31.k1) - v(mid))/mag(i(vend31))
let ron4 = 1/(1/on4 - 1/off4)
let ron3 = 1/(1/on3 - 1/off3)
let ron2 = 1/(1/on2 - 1/off2)
let ron1 = 1/(1/on1 - 1/off1)
let ron0 = 1/(1/on0 - 1/off0)
let ron_max_kohm = max(max(max(ron4, ron3), max(ron2, ron1)), ron0)/1k
print ron_max_kohm
.endc

.end
