Biquad LP output offset at half-supply input, code 13
.include ../spice/biquad.spice
.param code=13 mode=0
.include fixture.inc
.include mode_pins.inc
vsupply vdd 0 {vdd}
vsignal sig mid 0

* starts from the operating point, and the filter settles within a few ms
.tran 10u 10m 0 10u
.save v(vout)
.meas tran vout_avg avg v(vout) from=6m to=10m
.meas tran lp_offset_mv param='1000*(vout_avg-vdd/2)'
.end
