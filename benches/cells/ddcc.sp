* ddcc in its roles: pair gm, offset, copy error, z transfer, loop margin, z output resistance and noise

vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vhigh high 0 {vdd}

* source resistors of the x stage and its copy, at the sizes of spice/biquad.spice
.subckt bench_sources px pz nx nz nr vdd
xpx vdd px 0 rppd w=0.5u l=1477.5u b=0
xpz vdd pz 0 rppd w=0.5u l=1477.5u b=0
xnx nx 0 0 rppd w=0.5u l=2626.67u b=0
xnz nz 0 0 rppd w=0.5u l=2626.67u b=0
xnr nr 0 0 rppd w=0.5u l=2626.67u b=0
.ends

* role of DDCC1 and DDCC2: trim_res and z_lowpass at code 13 (01101), source resistors as in the top level
vy1 y1 cm dc 0 ac 1
ib1 0 ib1 100n
ibx1 vdd ibx1 60n
xrole1 y1 cm cm x1 x1 z1 cc1 za1 px1 pz1 nx1 nz1 nr1 ib1 ibx1 vdd 0 ddcc
vix1 x1 line1 0
xline1 line1 cm 0 high high 0 high vdd 0 trim_res
xlow1 cc1 za1 0 high high 0 high vdd 0 z_lowpass
vz1 z1 cm 0
xsrc1 px1 pz1 nx1 nz1 nr1 vdd bench_sources

* the same role with its loop opened at xs: an inductor closes it at dc. A 1 GH inductor with
* 1 F gave a loop gain that grew again above 1 kHz at ss, -20 C with typical capacitors, a
* conditioning fault of the ac solution, so the break is 1 MH and 1 mF, still far below x's load
ib2 0 ib2 100n
ibx2 vdd ibx2 60n
xloop1 cm cm cm x2 xs2 z2 cc2 za2 px2 pz2 nx2 nz2 nr2 ib2 ibx2 vdd 0 ddcc
lloop2 x2 xs2 1meg
cloop2 xs2 inject2 1m
vinject2 inject2 0 dc 0 ac 0
xline2 x2 cm 0 high high 0 high vdd 0 trim_res
xlow2 cc2 za2 0 high high 0 high vdd 0 z_lowpass
vz2 z2 cm 0
xsrc2 px2 pz2 nx2 nz2 nr2 vdd bench_sources

* the same role with cc held at ac ground, for the gm of each pair
vga ya cm dc 0 ac 0
vgb yb cm dc 0 ac 0
ib3 0 ib3 100n
ibx3 vdd ibx3 60n
xgm ya yb cm x3 xs3 z3 cc3 za3 px3 pz3 nx3 nz3 nr3 ib3 ibx3 vdd 0 ddcc
vcc3 cc3 cchold3 0
ccc3 cchold3 0 1
lloop3 x3 xs3 1g
cxs3 xs3 0 1
xline3 x3 cm 0 high high 0 high vdd 0 trim_res
xlow3 cc3 za3 0 high high 0 high vdd 0 z_lowpass
vz3 z3 cm 0
xsrc3 px3 pz3 nx3 nz3 nr3 vdd bench_sources

* again, for the gm of the second pair
vgd yd cm dc 0 ac 0
ib7 0 ib7 100n
ibx7 vdd ibx7 60n
xgm2 cm cm yd x7 xs7 z7 cc7 za7 px7 pz7 nx7 nz7 nr7 ib7 ibx7 vdd 0 ddcc
vcc7 cc7 cchold7 0
ccc7 cchold7 0 1
lloop7 x7 xs7 1g
cxs7 xs7 xsdrive7 1
vxs7 xsdrive7 0 dc 0 ac 0
xline7 x7 cm 0 high high 0 high vdd 0 trim_res
xlow7 cc7 za7 0 high high 0 high vdd 0 z_lowpass
vz7 z7 cm 0
xsrc7 px7 pz7 nx7 nz7 nr7 vdd bench_sources

* again with cc held at the operating point of xrole1 and xs at vcm, for the large-signal gm
vlin lin 0 0
elinp ylp cm lin 0 0.5
elinm ylm cm lin 0 -0.5
ib8 0 ib8 100n
ibx8 vdd ibx8 60n
xlin ylp ylm cm x8 cm z8 cc8 za8 px8 pz8 nx8 nz8 nr8 ib8 ibx8 vdd 0 ddcc
vhold8 cc8 0 dc {vdd-0.35} ac 0
vix8 x8 line8 0
xline8 line8 cm 0 high high 0 high vdd 0 trim_res
xlow8 cc8 za8 0 high high 0 high vdd 0 z_lowpass
vz8 z8 cm 0
xsrc8 px8 pz8 nx8 nz8 nr8 vdd bench_sources

* the same role with z swept, for the z output resistance
ib4 0 ib4 100n
ibx4 vdd ibx4 60n
xrout cm cm cm x4 x4 z4 cc4 za4 px4 pz4 nx4 nz4 nr4 ib4 ibx4 vdd 0 ddcc
xline4 x4 cm 0 high high 0 high vdd 0 trim_res
xlow4 cc4 za4 0 high high 0 high vdd 0 z_lowpass
vz4 z4 cm 0
xsrc4 px4 pz4 nx4 nz4 nr4 vdd bench_sources

* role of DDCC3 in ddcc_out: 2 pF, its added 0.6 pF of Miller capacitance, copy held off, loop opened at xs
ib5 0 ib5 100n
ibx5 vdd ibx5 0.6u
xloop3 cm cm cm x5 xs5 0 cc5 vdd vdd vdd 0 0 0 ib5 ibx5 vdd 0 ddcc_out
lloop5 x5 xs5 1meg
cloop5 xs5 inject5 1m
vinject5 inject5 0 dc 0 ac 0
cload5 x5 0 2p
xcc5 cc5 x5 cap_cmim w=20u l=20u

* role of DDCC3 closed, for its bandwidth
vy6 y6 cm dc 0 ac 0
ib6 0 ib6 100n
ibx6 vdd ibx6 0.6u
xrole3 y6 cm cm x6 x6 0 cc6 vdd vdd vdd 0 0 0 ib6 ibx6 vdd 0 ddcc_out
cload6 x6 0 2p
xcc6 cc6 x6 cap_cmim w=20u l=20u

* role of DDCC4 in ddcc_out on the divider tap, closed, for its offset and bandwidth; vcm carries
* the vcm ends of R1 and R2 at code 13, three muxes on and one off, each into about a pair's gate
ib9 0 ib9 100n
ibx9 vdd ibx9 0.6u
xdivider9 vdd tap9 0 vcm_divider
vtap9 tap9 tapin9 dc 0 ac 0
xrole4 tapin9 tapin9 tapin9 x9 x9 0 cc9 vdd vdd vdd 0 0 0 ib9 ibx9 vdd 0 ddcc_out
xcc9 cc9 x9 cap_cmim w=23u l=23u
xline9a cm x9 0 high high 0 high vdd 0 trim_res
xline9b cm x9 0 high high 0 high vdd 0 trim_res
xmux9a x9 cm 0 out9a vdd 0 amux2
xmux9b x9 cm 0 out9b vdd 0 amux2
xmux9c x9 cm 0 out9c vdd 0 amux2
xmux9d x9 cm high out9d vdd 0 amux2
cgate9a out9a 0 0.1p
cgate9b out9b 0 0.1p
cgate9c out9c 0 0.1p
cgate9d out9d 0 0.1p
cgate9 x9 0 0.1p
cwire9 x9 0 20f

* the same role with its loop opened at xs
ib10 0 ib10 100n
ibx10 vdd ibx10 0.6u
xdivider10 vdd tap10 0 vcm_divider
xloop4 tap10 tap10 tap10 x10 xs10 0 cc10 vdd vdd vdd 0 0 0 ib10 ibx10 vdd 0 ddcc_out
lloop10 x10 xs10 1meg
cloop10 xs10 inject10 1m
vinject10 inject10 0 dc 0 ac 0
xcc10 cc10 x10 cap_cmim w=23u l=23u
xline10a cm x10 0 high high 0 high vdd 0 trim_res
xline10b cm x10 0 high high 0 high vdd 0 trim_res
xmux10a x10 cm 0 out10a vdd 0 amux2
xmux10b x10 cm 0 out10b vdd 0 amux2
xmux10c x10 cm 0 out10c vdd 0 amux2
xmux10d x10 cm high out10d vdd 0 amux2
cgate10a out10a 0 0.1p
cgate10b out10b 0 0.1p
cgate10c out10c 0 0.1p
cgate10d out10d 0 0.1p
cgate10 x10 0 0.1p
cwire10 x10 0 20f

* temperature in kelvin as a voltage
bkelvin kelvin 0 v=temper+273.15

* z current as a voltage for the noise analysis
hnoise znoise 0 vz1 1

.control
* offset and copy error at the operating point, copy headroom in thermal voltages
op
let offset_mv = 1000*(v(x1) - v(cm))
let copy_error_na = (i(vz1) - i(vix1))/1n
let ut = 8.617e-5*(v(kelvin) - 0)
let copy_vsd_ut = (v(pz1) - v(xrole1.zp))/ut
let y_leak_pa = abs(i(vy1))/1p
let offset3_mv = 1000*(v(x6) - v(cm))
print offset_mv copy_error_na copy_vsd_ut y_leak_pa offset3_mv
let offset4_mv = 1000*(v(x9) - v(tapin9))
let y_leak3_pa = abs(i(vy6))/1p
print offset4_mv y_leak3_pa

* gm of the first pair over +-150 mV of differential input, against its small-signal value
alter vhold8 dc = v(cc1)
dc vlin -0.15 0.15 0.005
let gm_lin = abs(deriv(i(vhold8)))
let gm_flatness = vecmin(gm_lin)/gm_lin[30]
print gm_flatness

* z transfer at 1 kHz: iz against the current into the line, and against the ideal vy1/R
ac lin 1 1k 1k
let z_phase_deg = 180/pi*ph(i(vz1)/i(vix1))
let integrator_phase_deg = 180/pi*ph(i(vz1)/v(y1))
print z_phase_deg integrator_phase_deg

* gm of each pair into the held cc, differential drive of 1 V
alter vy1 acmag = 0
alter vga acmag = 0.5
alter vgb acmag = 0.5
alter vgb acphase = 180
alter vgd acmag = 0.5
alter vxs7 acmag = 0.5
alter vxs7 acphase = 180
ac lin 1 1k 1k
let gm_pair1_us = mag(i(vcc3))/1u
let gm_pair2_us = mag(i(vcc7))/1u
let gm_ratio = gm_pair1_us/gm_pair2_us
print gm_pair1_us gm_pair2_us gm_ratio

* x-stage gm, the current into the line per volt on the held cc
alter vga acmag = 0
alter vgb acmag = 0
alter vgd acmag = 0
alter vxs7 acmag = 0
alter vhold8 acmag = 1
ac lin 1 1k 1k
let x_gm_us = mag(i(vix8))/1u
print x_gm_us

* loop margins, T = -v(x)/v(xs)
alter vhold8 acmag = 0
alter vinject2 acmag = 1
alter vinject5 acmag = 1
ac dec 40 10 100meg
let loop1 = -v(x2)/v(xs2)
let loop3 = -v(x5)/v(xs5)
let mag1 = mag(loop1)
let mag3 = mag(loop3)
meas ac unity1_hz when mag1=1 fall=1
meas ac unity3_hz when mag3=1 fall=1
let ph1 = 180/pi*cph(loop1)
let ph3 = 180/pi*cph(loop3)
meas ac phase1 find ph1 when mag1=1 fall=1
meas ac phase3 find ph3 when mag3=1 fall=1
let pm_role1_deg = 180 + phase1
let pm_role3_deg = 180 + phase3
meas ac loop_gain1_db find vdb(x2) at=10
print pm_role1_deg pm_role3_deg loop_gain1_db

* closed-loop bandwidth, -3 dB of vx/vy
alter vinject2 acmag = 0
alter vinject5 acmag = 0
alter vy1 acmag = 1
alter vy6 acmag = 1
ac dec 40 100 10meg
let gain1 = mag(v(x1)/v(y1))
let gain3 = mag(v(x6)/v(y6))
meas ac bandwidth1_hz when gain1=0.7071 fall=1
meas ac bandwidth3_hz when gain3=0.7071 fall=1
let bandwidth1_khz = bandwidth1_hz/1k
let bandwidth3_khz = bandwidth3_hz/1k
print bandwidth1_khz bandwidth3_khz

* margin and bandwidth of the DDCC4 role
alter vinject10 acmag = 1
alter vtap9 acmag = 1
ac dec 40 10 100meg
let loop4 = -v(x10)/v(xs10)
let mag4 = mag(loop4)
meas ac unity4_hz when mag4=1 fall=1
let ph4 = 180/pi*cph(loop4)
meas ac phase4 find ph4 when mag4=1 fall=1
let pm_role4_deg = 180 + phase4
let gain4 = mag(v(x9)/v(tapin9))
meas ac bandwidth4_hz when gain4=0.7071 fall=1
let bandwidth4_khz = bandwidth4_hz/1k
print pm_role4_deg bandwidth4_khz
alter vinject10 acmag = 0
alter vtap9 acmag = 0

* z output resistance over vcm +- 225 mV, and the copy headroom with z at the top
dc vz4 -0.225 0.225 0.005
let rout = abs(deriv(v(z4))/deriv(i(vz4)))
let z_rout_min_gohm = vecmin(rout)/1g
let vsd_top = v(pz4)[90] - v(xrout.zp)[90]
let copy_vsd_top_ut = vsd_top/(8.617e-5*(v(kelvin)[90] - 0))
print z_rout_min_gohm copy_vsd_top_ut

* z noise current at 1 kHz
noise v(znoise) vy1 lin 1 1k 1k
let z_noise_fa = onoise_spectrum/1f
print z_noise_fa
.endc

.end
