* micropower universal biquad, top level
.subckt biquad vdd vss ibias vin vout vcm m2 m1 m0 t4 t3 t2 t1 t0

* references
xbias ibias ib4 ib3 ib2 ib1 ibx4 ibx3 ibx2 ibx1 vdd vss bias
xdivider vdd tap vss vcm_divider
* the z copies of DDCC3 and DDCC4 are unused and held off (za at vdd, z at vss): a copy
* returned to vcm could source more than DDCC4 sinks and latch vcm at the rail
xddcc4 tap tap tap vcm vcm vss cc4 vdd vdd vdd vss vss vss ib4 ibx4 vdd vss ddcc_out
* added Miller capacitance for the capacitance on vcm
xcc4 cc4 vcm cap_cmim w=23u l=23u

* mode selection
xdecoder m2 m1 m0 s4 s3 s2 s1 vdd vss mode_decoder
xmux1 vcm vin s1 v1 vdd vss amux2
xmux2 vcm vin s2 v2 vdd vss amux2
xmux3 vcm vin s3 v3 vdd vss amux2
xmux4 vcm n1 s4 v4 vdd vss amux2

* first integrator
xddcc1 v1 n1 n2 x1 x1 n1 cc1 za1 px1 pz1 nx1 nz1 nr1 ib1 ibx1 vdd vss ddcc
* degeneration of the x stage and its z copy, 45 mV on the pmos halves and
* 80 mV on the nmos halves at 60 nA: enough for a copy error of 0.4 nA sigma,
* little enough that z keeps its stacks at vcm +- 225 mV and 1.08 V; nr
* repeats it for the reference
xpx1 vdd px1 vss rppd w=0.5u l=1477.5u b=0
xpz1 vdd pz1 vss rppd w=0.5u l=1477.5u b=0
xrx1 nx1 vss vss rppd w=0.5u l=2626.67u b=0
xrz1 nz1 vss vss rppd w=0.5u l=2626.67u b=0
xrr1 nr1 vss vss rppd w=0.5u l=2626.67u b=0
xr1 x1 vcm t4 t3 t2 t1 t0 vdd vss trim_res
* the z copy's gate lags the x device's gate by tau_z, which cancels the lead of
* the rppd body and of the Miller current that z copies
xlp1 cc1 za1 t4 t3 t2 t1 t0 vdd vss z_lowpass
xc1u01 n1 vss cap_cmim w=25.8u l=25.8u
xc1u02 n1 vss cap_cmim w=25.8u l=25.8u
xc1u03 n1 vss cap_cmim w=25.8u l=25.8u
xc1u04 n1 vss cap_cmim w=25.8u l=25.8u
xc1u05 n1 vss cap_cmim w=25.8u l=25.8u
xc1u06 n1 vss cap_cmim w=25.8u l=25.8u
xc1u07 n1 vss cap_cmim w=25.8u l=25.8u
xc1u08 n1 vss cap_cmim w=25.8u l=25.8u
xc1u09 n1 vss cap_cmim w=25.8u l=25.8u
xc1u10 n1 vss cap_cmim w=25.8u l=25.8u
xc1u11 n1 vss cap_cmim w=25.8u l=25.8u
xc1u12 n1 vss cap_cmim w=25.8u l=25.8u
xc1u13 n1 vss cap_cmim w=25.8u l=25.8u
xc1u14 n1 vss cap_cmim w=25.8u l=25.8u
xc1u15 n1 vss cap_cmim w=25.8u l=25.8u
xc1u16 n1 vss cap_cmim w=25.8u l=25.8u
xc1u17 n1 vss cap_cmim w=25.8u l=25.8u
xc1u18 n1 vss cap_cmim w=25.8u l=25.8u
xc1u19 n1 vss cap_cmim w=25.8u l=25.8u
xc1u20 n1 vss cap_cmim w=25.8u l=25.8u

* second integrator
xddcc2 v2 n1 vcm x2 x2 n2 cc2 za2 px2 pz2 nx2 nz2 nr2 ib2 ibx2 vdd vss ddcc
xpx2 vdd px2 vss rppd w=0.5u l=1477.5u b=0
xpz2 vdd pz2 vss rppd w=0.5u l=1477.5u b=0
xrx2 nx2 vss vss rppd w=0.5u l=2626.67u b=0
xrz2 nz2 vss vss rppd w=0.5u l=2626.67u b=0
xrr2 nr2 vss vss rppd w=0.5u l=2626.67u b=0
xr2 x2 vcm t4 t3 t2 t1 t0 vdd vss trim_res
xlp2 cc2 za2 t4 t3 t2 t1 t0 vdd vss z_lowpass
xc2u01 n2 vss cap_cmim w=25.8u l=25.8u
xc2u02 n2 vss cap_cmim w=25.8u l=25.8u
xc2u03 n2 vss cap_cmim w=25.8u l=25.8u
xc2u04 n2 vss cap_cmim w=25.8u l=25.8u
xc2u05 n2 vss cap_cmim w=25.8u l=25.8u
xc2u06 n2 vss cap_cmim w=25.8u l=25.8u
xc2u07 n2 vss cap_cmim w=25.8u l=25.8u
xc2u08 n2 vss cap_cmim w=25.8u l=25.8u
xc2u09 n2 vss cap_cmim w=25.8u l=25.8u
xc2u10 n2 vss cap_cmim w=25.8u l=25.8u
xc2u11 n2 vss cap_cmim w=25.8u l=25.8u
xc2u12 n2 vss cap_cmim w=25.8u l=25.8u
xc2u13 n2 vss cap_cmim w=25.8u l=25.8u
xc2u14 n2 vss cap_cmim w=25.8u l=25.8u
xc2u15 n2 vss cap_cmim w=25.8u l=25.8u
xc2u16 n2 vss cap_cmim w=25.8u l=25.8u
xc2u17 n2 vss cap_cmim w=25.8u l=25.8u
xc2u18 n2 vss cap_cmim w=25.8u l=25.8u
xc2u19 n2 vss cap_cmim w=25.8u l=25.8u
xc2u20 n2 vss cap_cmim w=25.8u l=25.8u

* output
xddcc3 n1 v3 v4 vout vout vss cc3 vdd vdd vdd vss vss vss ib3 ibx3 vdd vss ddcc_out
* added Miller capacitance for the 2 pF load
xcc3 cc3 vout cap_cmim w=20u l=20u

* estimated wire loads
cw1 n1 vss 10f
cw2 n2 vss 10f
cw3 x1 vss 5f
cw4 x2 vss 5f
cw5 vcm vss 20f
cw6 vout vss 5f
.ends biquad
