Biquad start-up from a 10 us supply ramp with every capacitor empty
.include ../spice/biquad.spice
.param code=13 mode=0
.include fixture.inc
.include mode_pins.inc
vsupply vdd 0 pwl(0 0 10u {vdd})
vsignal sig mid 0

.save v(vout)
.control
set num_threads=1
tran 1u 20m 0 10u uic

* final value from the end of the run, settling time in ms
meas tran vout_final avg v(vout) from=18m to=20m
let settle_ms = 1000*vecmax(time*(abs(v(vout)-vout_final) gt 1m))
print settle_ms
.endc
.end
