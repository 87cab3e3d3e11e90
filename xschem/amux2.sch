v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {m1, m2: ron under 100 kohm at vdd/2
at ss, 1.08 v, -20 c
m2 at twice the nmos width, both are
near threshold at vdd/2 in that corner} -60 120 0 0 0.25 0.25 {}
T {m3, m4: same as m1, m2
so that both paths match} 340 120 0 0 0.25 0.25 {}
T {smallest kit inverter,
drives two switch gates
of about 2 ff} -40 350 0 0 0.25 0.25 {}
T {estimated wire load,
route to the ddcc gate} 680 160 0 0 0.25 0.25 {}
T {estimated wire load} 250 320 0 0 0.25 0.25 {}
N -100 -80 100 -80 {lab=a}
N 100 -80 100 -30 {lab=a}
N -20 -30 100 -30 {lab=a}
N 100 -30 220 -30 {lab=a}
N -20 30 100 30 {lab=out}
N 100 30 220 30 {lab=out}
N 100 30 100 100 {lab=out}
N -100 -120 500 -120 {lab=b}
N 500 -120 500 -30 {lab=b}
N 380 -30 500 -30 {lab=b}
N 500 -30 620 -30 {lab=b}
N 380 30 500 30 {lab=out}
N 500 30 620 30 {lab=out}
N 500 30 500 100 {lab=out}
N 100 100 500 100 {lab=out}
N 500 100 660 100 {lab=out}
N 660 100 740 100 {lab=out}
N 660 160 660 180 {lab=vss}
N -20 0 -30 0 {lab=vss}
N -30 0 -30 70 {lab=vss}
N 220 0 230 0 {lab=vdd}
N 230 0 230 -60 {lab=vdd}
N 380 0 370 0 {lab=vss}
N 370 0 370 70 {lab=vss}
N 620 0 630 0 {lab=vdd}
N 630 0 630 -60 {lab=vdd}
N 20 0 40 0 {lab=sel_n}
N 180 0 160 0 {lab=sel}
N 420 0 440 0 {lab=sel}
N 580 0 560 0 {lab=sel_n}
N -100 300 0 300 {lab=sel}
N 80 300 200 300 {lab=sel_n}
N 200 300 320 300 {lab=sel_n}
N 200 360 200 380 {lab=vss}
C {devices/ipin.sym} -100 -80 0 0 {name=p1 lab=a sim_pinnumber=1}
C {devices/ipin.sym} -100 -120 0 0 {name=p2 lab=b sim_pinnumber=2}
C {devices/ipin.sym} -100 300 0 0 {name=p3 lab=sel sim_pinnumber=3}
C {devices/opin.sym} 740 100 0 0 {name=p4 lab=out sim_pinnumber=4}
C {devices/iopin.sym} -100 460 0 1 {name=p5 lab=vdd sim_pinnumber=5}
C {devices/iopin.sym} -100 500 0 1 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 1 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 2 1 {name=M2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 1 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 2 1 {name=M4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -30 70 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 230 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 370 70 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l5 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 160 0 0 0 {name=l6 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 440 0 0 1 {name=l7 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 560 0 0 0 {name=l8 sig_type=std_logic lab=sel_n}
C {devices/capa.sym} 660 130 0 0 {name=CW1 value=2f m=1}
C {devices/lab_pin.sym} 660 180 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 40 300 0 0 {name=XU1 VDD=vdd VSS=vss}
C {devices/capa.sym} 200 330 0 0 {name=CW2 value=1f m=1}
C {devices/lab_pin.sym} 200 380 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l11 sig_type=std_logic lab=sel_n}
