DDCC alone in the role of DDCC1 at code 13, loop opened at xs, into its line, z low-pass and source resistors
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
ib 0 ib 100n
ibx vdd ibx 60n
xdut cm cm cm x xs z cc za px pz nx nz nr ib ibx vdd 0 ddcc
lbreak x xs 1meg
cbreak xs inject 1m
vinject inject 0 dc 0 ac 1
vz z cm 0

* The configuration holds the DDCC alone, so the line at code 13, 7.72 MOhm,
* is twelve rppd sections and z_lowpass is its Rg and the Cg bank at code 13.
xr01 x r01 0 rppd w=0.5u l=1266.42u b=0
xr02 r01 r02 0 rppd w=0.5u l=1266.42u b=0
xr03 r02 r03 0 rppd w=0.5u l=1266.42u b=0
xr04 r03 r04 0 rppd w=0.5u l=1266.42u b=0
xr05 r04 r05 0 rppd w=0.5u l=1266.42u b=0
xr06 r05 r06 0 rppd w=0.5u l=1266.42u b=0
xr07 r06 r07 0 rppd w=0.5u l=1266.42u b=0
xr08 r07 r08 0 rppd w=0.5u l=1266.42u b=0
xr09 r08 r09 0 rppd w=0.5u l=1266.42u b=0
xr10 r09 r10 0 rppd w=0.5u l=1266.42u b=0
xr11 r10 r11 0 rppd w=0.5u l=1266.42u b=0
xr12 r11 cm 0 rppd w=0.5u l=1266.42u b=0
xrg1 cc g1 0 rppd w=0.5u l=949.82u b=0
xrg2 g1 g2 0 rppd w=0.5u l=949.82u b=0
xrg3 g2 g3 0 rppd w=0.5u l=949.82u b=0
xrg4 g3 za 0 rppd w=0.5u l=949.82u b=0
xcg za vdd cap_cmim w=38.5u l=38.5u

* source resistors of the x stage and its copy, as in the top level
xpx vdd px 0 rppd w=0.5u l=1477.5u b=0
xpz vdd pz 0 rppd w=0.5u l=1477.5u b=0
xnx nx 0 0 rppd w=0.5u l=2626.67u b=0
xnz nz 0 0 rppd w=0.5u l=2626.67u b=0
xnr nr 0 0 rppd w=0.5u l=2626.67u b=0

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
