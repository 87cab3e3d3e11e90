v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {s1 = m2 | m1 | m0, smallest drive,
the load is one amux2} 320 -30 0 0 0.25 0.25 {}
T {s2 = !m2 & !m0} 320 130 0 0 0.25 0.25 {}
T {s3 = m2 | m1} 320 270 0 0 0.25 0.25 {}
T {s4 = m2, buffered so that the pin
sees one gate load} 320 390 0 0 0.25 0.25 {}
T {cw1 to cw4: estimated wire loads,
each routed to its amux2} 320 520 0 0 0.25 0.25 {}
N -320 -200 -160 -200 {lab=m0}
N -160 -200 -160 180 {lab=m0}
N -320 -160 -200 -160 {lab=m1}
N -200 -160 -200 320 {lab=m1}
N -320 -120 -240 -120 {lab=m2}
N -240 -120 -240 420 {lab=m2}
N -240 -40 -60 -40 {lab=m2}
N -200 0 -60 0 {lab=m1}
N -160 40 -60 40 {lab=m0}
N -240 140 -60 140 {lab=m2}
N -160 180 -60 180 {lab=m0}
N -240 280 -60 280 {lab=m2}
N -200 320 -60 320 {lab=m1}
N -240 420 -60 420 {lab=m2}
N 60 0 140 0 {lab=s1}
N 140 0 220 0 {lab=s1}
N 140 60 140 80 {lab=vss}
N 60 160 140 160 {lab=s2}
N 140 160 220 160 {lab=s2}
N 140 220 140 240 {lab=vss}
N 60 300 140 300 {lab=s3}
N 140 300 220 300 {lab=s3}
N 140 360 140 380 {lab=vss}
N 20 420 140 420 {lab=s4}
N 140 420 220 420 {lab=s4}
N 140 480 140 500 {lab=vss}
C {devices/ipin.sym} -320 -120 0 0 {name=p1 lab=m2 sim_pinnumber=1}
C {devices/ipin.sym} -320 -160 0 0 {name=p2 lab=m1 sim_pinnumber=2}
C {devices/ipin.sym} -320 -200 0 0 {name=p3 lab=m0 sim_pinnumber=3}
C {devices/opin.sym} 220 420 0 0 {name=p4 lab=s4 sim_pinnumber=4}
C {devices/opin.sym} 220 300 0 0 {name=p5 lab=s3 sim_pinnumber=5}
C {devices/opin.sym} 220 160 0 0 {name=p6 lab=s2 sim_pinnumber=6}
C {devices/opin.sym} 220 0 0 0 {name=p7 lab=s1 sim_pinnumber=7}
C {devices/iopin.sym} -320 520 0 1 {name=p8 lab=vdd sim_pinnumber=8}
C {devices/iopin.sym} -320 560 0 1 {name=p9 lab=vss sim_pinnumber=9}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 0 0 0 0 {name=XU1 VDD=vdd VSS=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 160 0 0 {name=XU2 VDD=vdd VSS=vss}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 300 0 0 {name=XU3 VDD=vdd VSS=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -20 420 0 0 {name=XU4 VDD=vdd VSS=vss}
C {devices/capa.sym} 140 30 0 0 {name=CW1 value=5f m=1}
C {devices/capa.sym} 140 190 0 0 {name=CW2 value=5f m=1}
C {devices/capa.sym} 140 330 0 0 {name=CW3 value=5f m=1}
C {devices/capa.sym} 140 450 0 0 {name=CW4 value=5f m=1}
C {devices/lab_pin.sym} 140 80 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 240 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 380 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 500 0 0 {name=l4 sig_type=std_logic lab=vss}
