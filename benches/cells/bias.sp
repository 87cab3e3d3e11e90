* bias output currents into diode loads, and mirror error with the outputs from 0.2 to 0.5 V

* diode-loaded copy, sized to sit near the 0.25 to 0.35 V of the DDCC pins
vsupload vddl 0 {vdd}
irefload 0 ibiasl 1u
xload ibiasl ib4l ib3l ib2l ib1l ibx4l ibx3l ibx2l ibx1l vddl 0 bias
vmb1 ib1l db1 0
vmb2 ib2l db2 0
vmb3 ib3l db3 0
vmb4 ib4l db4 0
vmx1 ibx1l dx1 0
vmx2 ibx2l dx2 0
vmx3 ibx3l dx3 0
vmx4 ibx4l dx4 0
xdb1 db1 db1 0 0 sg13_lv_nmos w=0.5u l=8u ng=1
xdb2 db2 db2 0 0 sg13_lv_nmos w=0.5u l=8u ng=1
xdb3 db3 db3 0 0 sg13_lv_nmos w=0.5u l=8u ng=1
xdb4 db4 db4 0 0 sg13_lv_nmos w=0.5u l=8u ng=1
xdx1 dx1 dx1 0 0 sg13_lv_nmos w=0.3u l=8u ng=1
xdx2 dx2 dx2 0 0 sg13_lv_nmos w=0.3u l=8u ng=1
xdx3 dx3 dx3 0 0 sg13_lv_nmos w=2u l=8u ng=4
xdx4 dx4 dx4 0 0 sg13_lv_nmos w=1u l=8u ng=2

* copy with every output held at vout
vsupswept vdds 0 {vdd}
irefswept 0 ibiass 1u
xswept ibiass ib4s ib3s ib2s ib1s ibx4s ibx3s ibx2s ibx1s vdds 0 bias
vout vout 0 0.3
vsb1 ib1s vout 0
vsb2 ib2s vout 0
vsb3 ib3s vout 0
vsb4 ib4s vout 0
vsx1 ibx1s vout 0
vsx2 ibx2s vout 0
vsx3 ibx3s vout 0
vsx4 ibx4s vout 0

.control
op
let eb1 = abs(i(vmb1)/100n - 1)
let eb2 = abs(i(vmb2)/100n - 1)
let eb3 = abs(i(vmb3)/100n - 1)
let eb4 = abs(i(vmb4)/100n - 1)
let ex1 = abs(i(vmx1)/60n - 1)
let ex2 = abs(i(vmx2)/60n - 1)
let ex3 = abs(i(vmx3)/0.6u - 1)
let ex4 = abs(i(vmx4)/0.6u - 1)
let load_error_max_pct = 100*max(max(max(eb1, eb2), max(eb3, eb4)), max(max(ex1, ex2), max(ex3, ex4)))
let outputs = i(vmb1) + i(vmb2) + i(vmb3) + i(vmb4) + i(vmx1) + i(vmx2) + i(vmx3) + i(vmx4)
let own_current_ua = (-i(vsupload) - outputs)/1u
let vload_min_v = min(min(min(v(db1), v(db2)), min(v(db3), v(db4))), min(min(v(dx1), v(dx2)), min(v(dx3), v(dx4))))
let vload_max_v = max(max(max(v(db1), v(db2)), max(v(db3), v(db4))), max(max(v(dx1), v(dx2)), max(v(dx3), v(dx4))))
let vibias_v = v(ibiasl)
print load_error_max_pct own_current_ua vload_min_v vload_max_v vibias_v

dc vout 0.2 0.5 0.01
let sb1 = vecmax(abs(i(vsb1)/100n - 1))
let sb2 = vecmax(abs(i(vsb2)/100n - 1))
let sb3 = vecmax(abs(i(vsb3)/100n - 1))
let sb4 = vecmax(abs(i(vsb4)/100n - 1))
let sx1 = vecmax(abs(i(vsx1)/60n - 1))
let sx2 = vecmax(abs(i(vsx2)/60n - 1))
let sx3 = vecmax(abs(i(vsx3)/0.6u - 1))
let sx4 = vecmax(abs(i(vsx4)/0.6u - 1))
let error_max_pct = 100*max(max(max(sb1, sb2), max(sb3, sb4)), max(max(sx1, sx2), max(sx3, sx4)))
print error_max_pct
.endc

.end
