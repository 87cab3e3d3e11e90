v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -200 0 -220 {lab=vdd}
N 0 200 0 220 {lab=gnd}
N -140 -140 -160 -140 {lab=in}
N -140 -100 -160 -100 {lab=ib}
N 140 -140 160 -140 {lab=out}
N 140 -100 160 -100 {lab=mid}
N -140 -40 -160 -40 {lab=mode2}
N -140 -20 -160 -20 {lab=mode1}
N -140 0 -160 0 {lab=mode0}
N -140 60 -160 60 {lab=code4}
N -140 80 -160 80 {lab=code3}
N -140 100 -160 100 {lab=code2}
N -140 120 -160 120 {lab=code1}
N -140 140 -160 140 {lab=code0}
C {biquad.sym} 0 0 0 0 {name=xfilter}
C {lab_pin.sym} 0 -220 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 0 220 0 0 {name=p2 lab=gnd}
C {lab_pin.sym} -160 -140 0 0 {name=p3 lab=in}
C {lab_pin.sym} -160 -100 0 0 {name=p4 lab=ib}
C {lab_pin.sym} 160 -140 0 1 {name=p5 lab=out}
C {lab_pin.sym} 160 -100 0 1 {name=p6 lab=mid}
C {lab_pin.sym} -160 -40 0 0 {name=p7 lab=mode2}
C {lab_pin.sym} -160 -20 0 0 {name=p8 lab=mode1}
C {lab_pin.sym} -160 0 0 0 {name=p9 lab=mode0}
C {lab_pin.sym} -160 60 0 0 {name=p10 lab=code4}
C {lab_pin.sym} -160 80 0 0 {name=p11 lab=code3}
C {lab_pin.sym} -160 100 0 0 {name=p12 lab=code2}
C {lab_pin.sym} -160 120 0 0 {name=p13 lab=code1}
C {lab_pin.sym} -160 140 0 0 {name=p14 lab=code0}
