Biquad idle supply current in BP, code 13
.include ../spice/biquad.spice
.param code=13 mode=1
.include fixture.inc
.include mode_pins.inc
vsupply vdd 0 {vdd}
vsignal sig mid 0

.tran 10u 10m 0 10u
.save i(vsupply)
.meas tran idd_avg avg i(vsupply) from=6m to=10m
.meas tran idd_ua param='-1e6*idd_avg'
.end
