v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {biquad.sym} 0 0 0 0 {name=xfilter}
C {lab_pin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 0 200 0 0 {name=p2 lab=gnd}
C {lab_pin.sym} -140 -140 0 0 {name=p3 lab=in}
C {lab_pin.sym} -140 -100 0 0 {name=p4 lab=ib}
C {lab_pin.sym} 140 -140 0 1 {name=p5 lab=out}
C {lab_pin.sym} 140 -100 0 1 {name=p6 lab=mid}
C {lab_pin.sym} -140 -40 0 0 {name=p7 lab=mode2}
C {lab_pin.sym} -140 -20 0 0 {name=p8 lab=mode1}
C {lab_pin.sym} -140 0 0 0 {name=p9 lab=mode0}
C {lab_pin.sym} -140 60 0 0 {name=p10 lab=code4}
C {lab_pin.sym} -140 80 0 0 {name=p11 lab=code3}
C {lab_pin.sym} -140 100 0 0 {name=p12 lab=code2}
C {lab_pin.sym} -140 120 0 0 {name=p13 lab=code1}
C {lab_pin.sym} -140 140 0 0 {name=p14 lab=code0}
