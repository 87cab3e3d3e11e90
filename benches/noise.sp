Biquad BP output noise from 10 Hz to 10 kHz, code 13
.include ../spice/biquad.spice
.param code=13 mode=1
.include fixture.inc
.include mode_pins.inc
vsupply vdd 0 {vdd}
vsignal sig mid dc 0 ac 1

* KLU gives wrong .noise results, so the sparse solver is asked for
.option sparse
.control
set num_threads=1
noise v(vout) vsignal dec 50 10 10k
setplot noise2
let vn_uvrms = 1e6*onoise_total
print vn_uvrms
.endc
.end
