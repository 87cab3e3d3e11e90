* ddcc_out under mismatch in the role of DDCC3: input offset and the gm of both pairs

vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}

* as in the ddcc deck, one instance gives both pair gms, lloop closes the
* loop at dc and ccc holds cc at ac ground
ib 0 ib 100n
ibx vdd ibx 0.6u
vy1 y1 cm dc 0 ac 0
vy2 y2 cm dc 0 ac 0
vy3 y3 cm dc 0 ac 0
xdut y1 y2 y3 x xs 0 cc vdd vdd vdd 0 0 0 ib ibx vdd 0 ddcc_out
lloop x xs 1g
cxs xs xsdrive 1
vxs xsdrive 0 dc 0 ac 0
vcc cc cchold 0
ccc cchold 0 1
cload x 0 2p
xadded cc x cap_cmim w=20u l=20u

.control
op
let offset_mv = 1000*(v(x) - v(cm))
print offset_mv

* every analysis starts a new plot, so each result is carried in a variable
alter vy1 acmag = 0.5
alter vy2 acmag = 0.5
alter vy2 acphase = 180
ac lin 1 10 10
let gm_pair1_us = mag(i(vcc))/1u
set gm_pair1 = $&gm_pair1_us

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
.endc

.end
