v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path biquad.sym]]/../spice/biquad.spice])"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
L 4 120 -140 140 -140 {}
L 4 120 -100 140 -100 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 -140 140 -120 140 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=ibias dir=in}
B 5 -142.5 -142.5 -137.5 -137.5 {name=vin dir=in}
B 5 137.5 -142.5 142.5 -137.5 {name=vout dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=vcm dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=m2 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=m1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=m0 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=t4 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=t3 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=t2 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=t1 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=t0 dir=in}
T {vdd} 5 -175 0 0 0.2 0.2 {}
T {vss} 5 160 0 0 0.2 0.2 {}
T {vin} -115 -147 0 0 0.2 0.2 {}
T {ibias} -115 -107 0 0 0.2 0.2 {}
T {vout} 115 -147 0 1 0.2 0.2 {}
T {vcm} 115 -107 0 1 0.2 0.2 {}
T {m2} -115 -47 0 0 0.2 0.2 {}
T {m1} -115 -27 0 0 0.2 0.2 {}
T {m0} -115 -7 0 0 0.2 0.2 {}
T {t4} -115 53 0 0 0.2 0.2 {}
T {t3} -115 73 0 0 0.2 0.2 {}
T {t2} -115 93 0 0 0.2 0.2 {}
T {t1} -115 113 0 0 0.2 0.2 {}
T {t0} -115 133 0 0 0.2 0.2 {}
T {@symname} -30 -60 0 0 0.3 0.3 {}
T {@name} -30 -230 0 0 0.2 0.2 {}
T {LP BP HP BS AP, 1 kHz} -70 -30 0 0 0.15 0.15 {}
