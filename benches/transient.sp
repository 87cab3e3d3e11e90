Biquad transient through LP, BP, HP, BS and AP with live mode changes, code 13
.include ../spice/biquad.spice
.param code=13 tone=50m
.include fixture.inc
vsupply vdd 0 {vdd}

* 500 Hz and 1.5 kHz on the mid-supply reference
vlow sig tone_high 0 sin(0 {tone} 500)
vhigh tone_high mid 0 sin(0 {tone} 1.5k)

* 8 ms a mode in the order lp bp hp bs ap, 1 ns edges
vmode2 m2_drive 0 pwl(0 0 32m 0 32.000001m {vdd})
vmode1 m1_drive 0 pwl(0 0 16m 0 16.000001m {vdd} 32m {vdd} 32.000001m 0)
vmode0 m0_drive 0 pwl(0 0 8m 0 8.000001m {vdd} 16m {vdd} 16.000001m 0 24m 0 24.000001m {vdd} 32m {vdd} 32.000001m 0)

.tran 5u 40m 0 5u
.save v(vin) v(vout) v(m2) v(m1) v(m0)
.control
set num_threads=1
run
wrdata transient.txt v(vin) v(vout) v(m2) v(m1) v(m0)
.endc
.end
