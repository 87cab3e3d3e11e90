* block runs of the real-number model: the DDCC in its four roles, the lines, z_lowpass and the capacitors
vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
vhigh high 0 {vdd}

* references of the four roles from the filter's own bias cell
iref 0 ibias 1u
xbias ibias ib4 ib3 ib2 ib1 ibx4 ibx3 ibx2 ibx1 vdd 0 bias

* role of DDCC1 and DDCC2: trim_res and z_lowpass at code 13 (01101), degeneration as in the top level
vy1 y1 cm dc 0 ac 0
vy2 y2 cm dc 0 ac 0
vy3 y3 cm dc 0 ac 0
xint y1 y2 y3 x x z cc za px pz nx nz nr ib1 ibx1 vdd 0 ddcc
vix x line 0
xline line cm 0 high high 0 high vdd 0 trim_res
xlow cc za 0 high high 0 high vdd 0 z_lowpass
vz z cm dc 0 ac 0
ix 0 x dc 0 ac 0
cwx x 0 5f
xpx vdd px 0 rppd w=0.5u l=1477.5u b=0
xpz vdd pz 0 rppd w=0.5u l=1477.5u b=0
xnx nx 0 0 rppd w=0.5u l=2626.67u b=0
xnz nz 0 0 rppd w=0.5u l=2626.67u b=0
xnr nr 0 0 rppd w=0.5u l=2626.67u b=0

* the same role in its own loop, for the large-signal transfer from y1 - y2 (y3 at vcm) and from y3
* (y1 and y2 at vcm)
vsweepa sweepa 0 0
vsweepb sweepb 0 0
epy1 py1 cm sweepa 0 0.5
epy2 py2 cm sweepa 0 -0.5
epy3 py3 cm sweepb 0 1
xpair py1 py2 py3 xp xp zp ccp zap ppx ppz pnx pnz pnr ib2 ibx2 vdd 0 ddcc
xpline xp cm 0 high high 0 high vdd 0 trim_res
xplow ccp zap 0 high high 0 high vdd 0 z_lowpass
vpz zp cm 0
xppx vdd ppx 0 rppd w=0.5u l=1477.5u b=0
xppz vdd ppz 0 rppd w=0.5u l=1477.5u b=0
xpnx pnx 0 0 rppd w=0.5u l=2626.67u b=0
xpnz pnz 0 0 rppd w=0.5u l=2626.67u b=0
xpnr pnr 0 0 rppd w=0.5u l=2626.67u b=0

* role of DDCC3: its added Miller capacitance, 2 pF and the wire on x, copy held off
vo1 o1 cm dc 0 ac 0
vo2 o2 cm dc 0 ac 0
vo3 o3 cm dc 0 ac 0
xout o1 o2 o3 xo xo 0 cco vdd vdd vdd 0 0 0 ib3 ibx3 vdd 0 ddcc_out
xcco cco xo cap_cmim w=20u l=20u
cloado xo 0 2p
cwo xo 0 5f

* role of DDCC4 on the divider tap, its added Miller capacitance and the wire on vcm
xdivider vdd tap 0 vcm_divider
vtap tap tapin dc 0 ac 0
xref tapin tapin tapin xr xr 0 ccr vdd vdd vdd 0 0 0 ib4 ibx4 vdd 0 ddcc_out
xccr ccr xr cap_cmim w=23u l=23u
cwr xr 0 20f
ir 0 xr dc 0 ac 0

* twenty units of C1 and C2, and the Miller capacitor of the DDCC
vcap capnode 0 dc {vdd/2} ac 0
xcu01 capnode 0 cap_cmim w=25.8u l=25.8u
xcu02 capnode 0 cap_cmim w=25.8u l=25.8u
xcu03 capnode 0 cap_cmim w=25.8u l=25.8u
xcu04 capnode 0 cap_cmim w=25.8u l=25.8u
xcu05 capnode 0 cap_cmim w=25.8u l=25.8u
xcu06 capnode 0 cap_cmim w=25.8u l=25.8u
xcu07 capnode 0 cap_cmim w=25.8u l=25.8u
xcu08 capnode 0 cap_cmim w=25.8u l=25.8u
xcu09 capnode 0 cap_cmim w=25.8u l=25.8u
xcu10 capnode 0 cap_cmim w=25.8u l=25.8u
xcu11 capnode 0 cap_cmim w=25.8u l=25.8u
xcu12 capnode 0 cap_cmim w=25.8u l=25.8u
xcu13 capnode 0 cap_cmim w=25.8u l=25.8u
xcu14 capnode 0 cap_cmim w=25.8u l=25.8u
xcu15 capnode 0 cap_cmim w=25.8u l=25.8u
xcu16 capnode 0 cap_cmim w=25.8u l=25.8u
xcu17 capnode 0 cap_cmim w=25.8u l=25.8u
xcu18 capnode 0 cap_cmim w=25.8u l=25.8u
xcu19 capnode 0 cap_cmim w=25.8u l=25.8u
xcu20 capnode 0 cap_cmim w=25.8u l=25.8u
vmiller millernode 0 dc {vdd/2} ac 0
xmiller millernode 0 cap_cmim w=16u l=16u

* z_lowpass alone: Rg at code 13 with za held near the copy gate, and the bank at codes 0, 13 and 31
* with both ends on one source, so that no current flows in Rg
vgate gate 0 {vdd-0.35}
vrgstep rgdrive gate 0
vrg rgdrive rgcc 0
xrg rgcc gate 0 high high 0 high vdd 0 z_lowpass
vbank bank 0 dc {vdd-0.35} ac 0
vbankza0 bank bankza0 0
vbankcc0 bank bankcc0 0
xbank0 bankcc0 bankza0 0 0 0 0 0 vdd 0 z_lowpass
vbankza13 bank bankza13 0
vbankcc13 bank bankcc13 0
xbank13 bankcc13 bankza13 0 high high 0 high vdd 0 z_lowpass
vbankza31 bank bankza31 0
vbankcc31 bank bankcc31 0
xbank31 bankcc31 bankza31 high high high high high vdd 0 z_lowpass

.control
set wr_singlescale
op
print v(vdd)
let integrator_offset = v(x) - v(cm)
let integrator_line_current = i(vix)
let integrator_z_current = i(vz)
let output_offset = v(xo) - v(cm)
let reference_offset = v(xr) - v(cm)
print integrator_offset integrator_line_current integrator_z_current output_offset reference_offset

* first inputs of every role, the divider tap and the passives
alter vy1 acmag = 1
alter vo1 acmag = 1
alter vtap acmag = 1
alter vcap acmag = 1
alter vmiller acmag = 1
alter vbank acmag = 1
ac dec 20 10 100k
wrdata model_ac_y1.txt v(x) i(vix) i(vz) i(vy1) v(cc) v(za) v(xo) i(vo1) v(xr) i(vcap) i(vmiller) i(vbankza0) i(vbankcc0) i(vbankza13) i(vbankcc13) i(vbankza31) i(vbankcc31)

* second inputs, and a current into vcm
alter vy1 acmag = 0
alter vo1 acmag = 0
alter vtap acmag = 0
alter vcap acmag = 0
alter vmiller acmag = 0
alter vbank acmag = 0
alter vy2 acmag = 1
alter vo2 acmag = 1
alter ir acmag = 1
ac dec 20 10 100k
wrdata model_ac_y2.txt v(x) i(vix) i(vy2) v(xo) i(vo2) v(xr)

* third inputs
alter vy2 acmag = 0
alter vo2 acmag = 0
alter ir acmag = 0
alter vy3 acmag = 1
alter vo3 acmag = 1
ac dec 20 10 100k
wrdata model_ac_y3.txt v(x) i(vix) i(vy3) v(xo) i(vo3)

* a current into x of the integrator role
alter vy3 acmag = 0
alter vo3 acmag = 0
alter ix acmag = 1
ac dec 20 10 100k
wrdata model_ac_x.txt v(x) i(vix)

* the z node driven
alter ix acmag = 0
alter vz acmag = 1
ac dec 20 10 100k
wrdata model_ac_z.txt i(vz)

* Rg from a step of 20 mV, so that leakage into the string drops out
dc vrgstep -10m 10m 20m
wrdata model_rg.txt i(vrg)

* x of the closed loop against each input, so that the two pairs' currents cancel before the fold as
* they do in the filter, and the fold's own curvature stays out of the tables
dc vsweepa -0.4 0.4 0.025
wrdata model_pair_a.txt v(xp)
dc vsweepb -0.4 0.4 0.025
wrdata model_pair_b.txt v(xp)
.endc
