* ddcc under mismatch in the role of DDCC1: input offset, copy error and the gm of both pairs and of the x stage

vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vhigh high 0 {vdd}

* Both pair gms come from one instance, because a ratio across two instances
* would mix two draws. lloop closes the loop at dc, so x sits at the offset,
* and ccc holds cc at ac ground while ccdrive can move it.
ib1 0 ib1 100n
ibx1 vdd ibx1 60n
vy1 y1 cm dc 0 ac 0
vy2 y2 cm dc 0 ac 0
vy3 y3 cm dc 0 ac 0
xdut y1 y2 y3 x xs z cc za px pz nx nz nr ib1 ibx1 vdd 0 ddcc
lloop x xs 1g
cxs xs xsdrive 1
vxs xsdrive 0 dc 0 ac 0
vcc cc cchold 0
ccc cchold ccdrive 1
vccd ccdrive 0 dc 0 ac 0
vix x line 0
xline line cm 0 high high 0 high vdd 0 trim_res
xlow cc za 0 high high 0 high vdd 0 z_lowpass
vz z cm 0
xpx vdd px 0 rppd w=0.5u l=1477.5u b=0
xpz vdd pz 0 rppd w=0.5u l=1477.5u b=0
xnx nx 0 0 rppd w=0.5u l=2626.67u b=0
xnz nz 0 0 rppd w=0.5u l=2626.67u b=0
xnr nr 0 0 rppd w=0.5u l=2626.67u b=0

.control
op
let offset_mv = 1000*(v(x) - v(cm))
let copy_error_na = (i(vz) - i(vix))/1n
print offset_mv copy_error_na

* every analysis starts a new plot, so each result is carried in a variable

* first pair, 1 V differential
alter vy1 acmag = 0.5
alter vy2 acmag = 0.5
alter vy2 acphase = 180
ac lin 1 10 10
let gm_pair1_us = mag(i(vcc))/1u
set gm_pair1 = $&gm_pair1_us

* second pair, y3 against xs
alter vy1 acmag = 0
alter vy2 acmag = 0
alter vy3 acmag = 0.5
alter vxs acmag = 0.5
alter vxs acphase = 180
ac lin 1 10 10
let gm_pair2_us = mag(i(vcc))/1u
let gm_pair1_us = $gm_pair1
let gm_ratio = gm_pair1_us/gm_pair2_us
print gm_pair1_us gm_pair2_us gm_ratio

* x stage from cc into the line, which is near ac ground beside the stage's output resistance
alter vy3 acmag = 0
alter vxs acmag = 0
alter vccd acmag = 1
ac lin 1 10 10
let x_gm_us = mag(i(vix))/1u
print x_gm_us
.endc

.end
