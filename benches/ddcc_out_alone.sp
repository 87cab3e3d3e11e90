ddcc_out alone in the role of DDCC3, loop opened at xs, into 2 pF and its added 0.6 pF of Miller capacitance
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
ib 0 ib 100n
ibx vdd ibx 0.6u
xdut cm cm cm x xs 0 cc vdd vdd vdd 0 0 0 ib ibx vdd 0 ddcc_out
lbreak x xs 1meg
cbreak xs inject 1m
vinject inject 0 dc 0 ac 1
cload x 0 2p
xadded cc x cap_cmim w=20u l=20u

.control
ac dec 40 10 100meg
let loop = -v(x)/v(xs)
let magnitude = mag(loop)
let phase = 180/pi*cph(loop)
meas ac unity_hz when magnitude=1 fall=1
meas ac crossing_deg find phase when magnitude=1 fall=1
let pm_deg = 180 + crossing_deg
print pm_deg
.endc
.end
