v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {m7: five units
m8: five cascode units,
compliance to 0.5 v at 1.08 v} 270 -390 0 0 0.2 0.2 {}
T {m9, m10: as m7, m8} 430 -390 0 0 0.2 0.2 {}
T {m11, m12: as m7, m8} 590 -390 0 0 0.2 0.2 {}
T {m13, m14: as m7, m8} 750 -390 0 0 0.2 0.2 {}
T {m15: three units, 60 na
m16: three cascode units} 910 -390 0 0 0.2 0.2 {}
T {m17, m18: as m15, m16} 1070 -390 0 0 0.2 0.2 {}
T {m19: thirty units, 0.6 ua for
the phase margin of ddcc3
into 2 pf
m20: thirty cascode units} 1230 -390 0 0 0.2 0.2 {}
T {m21: thirty units, 0.6 ua
m22: thirty cascode units} 1390 -390 0 0 0.2 0.2 {}
T {estimated wire load,
gate line along the
eight outputs} 1620 -240 0 0 0.2 0.2 {}
T {m5: ten 0.3/10 units
of 20 na} -20 -210 0 0 0.2 0.2 {}
T {m6: self-cascode top,
ten 2/0.5 units} -20 -110 0 0 0.2 0.2 {}
T {m2: self-cascode, the wide top
device holds n1 near 0.3 v so
that m1 and m3 see the same
drain voltage} -300 -10 0 0 0.2 0.2 {}
T {m1: five 0.3/40 fingers at
200 na each, strong inversion
for matching} -300 90 0 0 0.2 0.2 {}
T {m4: one finger of m2, the halo
devices need the cascode, a
plain long mirror is 10 to 20% off} 270 -10 0 0 0.2 0.2 {}
T {m3: one finger of m1, 1 ua / 5} 270 90 0 0 0.2 0.2 {}
T {estimated wire load} -460 40 0 0 0.2 0.2 {}
N -480 -60 -400 -60 {lab=ibias}
N -400 -60 -20 -60 {lab=ibias}
N -400 0 -400 20 {lab=vss}
N -20 -60 40 -60 {lab=ibias}
N -20 -60 -20 -30 {lab=ibias}
N 40 -60 40 0 {lab=ibias}
N 40 0 40 100 {lab=ibias}
N 20 0 140 0 {lab=ibias}
N 20 100 140 100 {lab=ibias}
N -20 30 -20 70 {lab=n1}
N -20 130 -20 160 {lab=vss}
N -20 0 -30 0 {lab=vss}
N -20 100 -30 100 {lab=vss}
N -30 0 -30 100 {lab=vss}
N -30 100 -30 160 {lab=vss}
N -60 160 190 160 {lab=vss}
N 180 30 180 70 {lab=n2}
N 180 130 180 160 {lab=vss}
N 180 0 190 0 {lab=vss}
N 180 100 190 100 {lab=vss}
N 190 0 190 100 {lab=vss}
N 190 100 190 160 {lab=vss}
N 180 -70 180 -30 {lab=pg}
N 180 -50 120 -50 {lab=pg}
N 120 -50 120 -100 {lab=pg}
N 120 -100 120 -200 {lab=pg}
N 120 -200 120 -280 {lab=pg}
N 120 -100 140 -100 {lab=pg}
N 120 -200 140 -200 {lab=pg}
N 180 -170 180 -130 {lab=p0}
N 180 -230 180 -250 {lab=vdd}
N 180 -250 190 -250 {lab=vdd}
N 190 -250 190 -200 {lab=vdd}
N 190 -200 190 -100 {lab=vdd}
N 180 -200 190 -200 {lab=vdd}
N 180 -100 190 -100 {lab=vdd}
N 120 -280 1560 -280 {lab=pg}
N 1560 -220 1560 -200 {lab=vss}
N 280 -280 280 -200 {lab=pg}
N 280 -200 280 -100 {lab=pg}
N 280 -200 300 -200 {lab=pg}
N 280 -100 300 -100 {lab=pg}
N 340 -230 340 -250 {lab=vdd}
N 340 -250 350 -250 {lab=vdd}
N 350 -250 350 -200 {lab=vdd}
N 350 -200 350 -100 {lab=vdd}
N 340 -200 350 -200 {lab=vdd}
N 340 -100 350 -100 {lab=vdd}
N 340 -170 340 -130 {lab=pb1}
N 340 -70 340 -30 {lab=ib1}
N 340 -30 360 -30 {lab=ib1}
N 440 -280 440 -200 {lab=pg}
N 440 -200 440 -100 {lab=pg}
N 440 -200 460 -200 {lab=pg}
N 440 -100 460 -100 {lab=pg}
N 500 -230 500 -250 {lab=vdd}
N 500 -250 510 -250 {lab=vdd}
N 510 -250 510 -200 {lab=vdd}
N 510 -200 510 -100 {lab=vdd}
N 500 -200 510 -200 {lab=vdd}
N 500 -100 510 -100 {lab=vdd}
N 500 -170 500 -130 {lab=pb2}
N 500 -70 500 -30 {lab=ib2}
N 500 -30 520 -30 {lab=ib2}
N 600 -280 600 -200 {lab=pg}
N 600 -200 600 -100 {lab=pg}
N 600 -200 620 -200 {lab=pg}
N 600 -100 620 -100 {lab=pg}
N 660 -230 660 -250 {lab=vdd}
N 660 -250 670 -250 {lab=vdd}
N 670 -250 670 -200 {lab=vdd}
N 670 -200 670 -100 {lab=vdd}
N 660 -200 670 -200 {lab=vdd}
N 660 -100 670 -100 {lab=vdd}
N 660 -170 660 -130 {lab=pb3}
N 660 -70 660 -30 {lab=ib3}
N 660 -30 680 -30 {lab=ib3}
N 760 -280 760 -200 {lab=pg}
N 760 -200 760 -100 {lab=pg}
N 760 -200 780 -200 {lab=pg}
N 760 -100 780 -100 {lab=pg}
N 820 -230 820 -250 {lab=vdd}
N 820 -250 830 -250 {lab=vdd}
N 830 -250 830 -200 {lab=vdd}
N 830 -200 830 -100 {lab=vdd}
N 820 -200 830 -200 {lab=vdd}
N 820 -100 830 -100 {lab=vdd}
N 820 -170 820 -130 {lab=pb4}
N 820 -70 820 -30 {lab=ib4}
N 820 -30 840 -30 {lab=ib4}
N 920 -280 920 -200 {lab=pg}
N 920 -200 920 -100 {lab=pg}
N 920 -200 940 -200 {lab=pg}
N 920 -100 940 -100 {lab=pg}
N 980 -230 980 -250 {lab=vdd}
N 980 -250 990 -250 {lab=vdd}
N 990 -250 990 -200 {lab=vdd}
N 990 -200 990 -100 {lab=vdd}
N 980 -200 990 -200 {lab=vdd}
N 980 -100 990 -100 {lab=vdd}
N 980 -170 980 -130 {lab=px1}
N 980 -70 980 -30 {lab=ibx1}
N 980 -30 1000 -30 {lab=ibx1}
N 1080 -280 1080 -200 {lab=pg}
N 1080 -200 1080 -100 {lab=pg}
N 1080 -200 1100 -200 {lab=pg}
N 1080 -100 1100 -100 {lab=pg}
N 1140 -230 1140 -250 {lab=vdd}
N 1140 -250 1150 -250 {lab=vdd}
N 1150 -250 1150 -200 {lab=vdd}
N 1150 -200 1150 -100 {lab=vdd}
N 1140 -200 1150 -200 {lab=vdd}
N 1140 -100 1150 -100 {lab=vdd}
N 1140 -170 1140 -130 {lab=px2}
N 1140 -70 1140 -30 {lab=ibx2}
N 1140 -30 1160 -30 {lab=ibx2}
N 1240 -280 1240 -200 {lab=pg}
N 1240 -200 1240 -100 {lab=pg}
N 1240 -200 1260 -200 {lab=pg}
N 1240 -100 1260 -100 {lab=pg}
N 1300 -230 1300 -250 {lab=vdd}
N 1300 -250 1310 -250 {lab=vdd}
N 1310 -250 1310 -200 {lab=vdd}
N 1310 -200 1310 -100 {lab=vdd}
N 1300 -200 1310 -200 {lab=vdd}
N 1300 -100 1310 -100 {lab=vdd}
N 1300 -170 1300 -130 {lab=px3}
N 1300 -70 1300 -30 {lab=ibx3}
N 1300 -30 1320 -30 {lab=ibx3}
N 1400 -280 1400 -200 {lab=pg}
N 1400 -200 1400 -100 {lab=pg}
N 1400 -200 1420 -200 {lab=pg}
N 1400 -100 1420 -100 {lab=pg}
N 1460 -230 1460 -250 {lab=vdd}
N 1460 -250 1470 -250 {lab=vdd}
N 1470 -250 1470 -200 {lab=vdd}
N 1470 -200 1470 -100 {lab=vdd}
N 1460 -200 1470 -200 {lab=vdd}
N 1460 -100 1470 -100 {lab=vdd}
N 1460 -170 1460 -130 {lab=px4}
N 1460 -70 1460 -30 {lab=ibx4}
N 1460 -30 1480 -30 {lab=ibx4}
C {devices/ipin.sym} -480 -60 0 0 {name=p1 lab=ibias sim_pinnumber=1}
C {devices/opin.sym} 840 -30 0 0 {name=p2 lab=ib4 sim_pinnumber=2}
C {devices/opin.sym} 680 -30 0 0 {name=p3 lab=ib3 sim_pinnumber=3}
C {devices/opin.sym} 520 -30 0 0 {name=p4 lab=ib2 sim_pinnumber=4}
C {devices/opin.sym} 360 -30 0 0 {name=p5 lab=ib1 sim_pinnumber=5}
C {devices/opin.sym} 1480 -30 0 0 {name=p6 lab=ibx4 sim_pinnumber=6}
C {devices/opin.sym} 1320 -30 0 0 {name=p7 lab=ibx3 sim_pinnumber=7}
C {devices/opin.sym} 1160 -30 0 0 {name=p8 lab=ibx2 sim_pinnumber=8}
C {devices/opin.sym} 1000 -30 0 0 {name=p9 lab=ibx1 sim_pinnumber=9}
C {devices/iopin.sym} -480 240 0 1 {name=p10 lab=vdd sim_pinnumber=10}
C {devices/iopin.sym} -480 280 0 1 {name=p11 lab=vss sim_pinnumber=11}
C {devices/capa.sym} -400 -30 0 0 {name=CW2 value=5f m=1}
C {devices/lab_pin.sym} -400 20 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 1 {name=M2 w=20u l=0.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 1 {name=M1 w=1.5u l=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -20 50 0 0 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -60 160 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M5 w=3u l=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=M6 w=20u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M4 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 100 0 0 {name=M3 w=0.3u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 180 -150 0 0 {name=l4 sig_type=std_logic lab=p0}
C {devices/lab_wire.sym} 180 50 0 0 {name=l5 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 1000 -280 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 190 -250 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1560 -250 0 0 {name=CW1 value=10f m=1}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=M7 w=1.5u l=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=M8 w=10u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 350 -250 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 340 -150 0 0 {name=l10 sig_type=std_logic lab=pb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=M9 w=1.5u l=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=M10 w=10u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 510 -250 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 500 -150 0 0 {name=l12 sig_type=std_logic lab=pb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=M11 w=1.5u l=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=M12 w=10u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -250 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 660 -150 0 0 {name=l14 sig_type=std_logic lab=pb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M13 w=1.5u l=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M14 w=10u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 830 -250 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 820 -150 0 0 {name=l16 sig_type=std_logic lab=pb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M15 w=0.9u l=10u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=M16 w=6u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 990 -250 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 980 -150 0 0 {name=l18 sig_type=std_logic lab=px1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=M17 w=0.9u l=10u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -100 0 0 {name=M18 w=6u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1150 -250 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1140 -150 0 0 {name=l20 sig_type=std_logic lab=px2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=M19 w=9u l=10u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -100 0 0 {name=M20 w=60u l=0.5u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1310 -250 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1300 -150 0 0 {name=l22 sig_type=std_logic lab=px3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -200 0 0 {name=M21 w=9u l=10u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -100 0 0 {name=M22 w=60u l=0.5u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -250 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1460 -150 0 0 {name=l24 sig_type=std_logic lab=px4}
