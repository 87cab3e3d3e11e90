* lag_bank capacitance from cc to x at codes 0, 13 and 31

vsup vdd 0 {vdd}
vx x 0 dc {vdd/2}
vcc cc 0 dc {vdd/2} ac 1
.param b4=0 b3=0 b2=0 b1=0 b0=0
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
xbank cc x t4 t3 t2 t1 t0 vdd 0 lag_bank

.control
ac lin 1 1k 1k
let c0_ff = imag(i(vx))/(2*pi*1k)*1e15
alterparam b3=1
alterparam b2=1
alterparam b0=1
reset
ac lin 1 1k 1k
let c13_ff = imag(ac2.vx#branch)/(2*pi*1k)*1e15
alterparam b4=1
alterparam b1=1
reset
ac lin 1 1k 1k
let c31_ff = imag(ac3.vx#branch)/(2*pi*1k)*1e15
let step_ff = (c31_ff - ac1.c0_ff)/31
let step_error_pct = (step_ff/7.4 - 1)*100
let c13_error_pct = (ac2.c13_ff/(ac1.c0_ff + 13*step_ff) - 1)*100
let c0_ff_at_code0 = ac1.c0_ff
let c13_ff_at_code13 = ac2.c13_ff
echo c0_ff = $&c0_ff_at_code0
echo c13_ff = $&c13_ff_at_code13
echo c31_ff = $&c31_ff
echo step_error_pct = $&step_error_pct
echo c13_error_pct = $&c13_error_pct
.endc

.end
