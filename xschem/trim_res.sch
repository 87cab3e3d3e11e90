v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/trim_res.py, edit the script and run it again
}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/trim_res.py, edit the script and run it again} -700 -200 0 0 0.3 0.3 {}
T {r0 = 8.028 mohm, sized so that the typical corner trims to code 13
R(code) = r0 (0.76 + 0.015484 code)
each section: l = (R - rends) weff / rsh with rsh = 260 ohm,
rends = 140 ohm and weff = 0.512u, because the rppd model
widens w by 12 nm and adds 70 ohm at each end} 140 -140 0 0 0.25 0.25 {}
T {one tenth of the fixed part, ten equal
sections spread the body capacitance} 140 40 0 0 0.2 0.2 {}
T {same section} 140 140 0 0 0.2 0.2 {}
T {same section} 140 240 0 0 0.2 0.2 {}
T {same section} 140 340 0 0 0.2 0.2 {}
T {same section} 140 440 0 0 0.2 0.2 {}
T {same section} 140 540 0 0 0.2 0.2 {}
T {same section} 140 640 0 0 0.2 0.2 {}
T {same section} 140 740 0 0 0.2 0.2 {}
T {same section} 140 840 0 0 0.2 0.2 {}
T {same section} 140 940 0 0 0.2 0.2 {}
T {segment 4, 16 steps, in pieces of 4 steps
that keep every section near 0.06 r0} 140 1040 0 0 0.2 0.2 {}
T {same piece} 140 1140 0 0 0.2 0.2 {}
T {same piece} 140 1240 0 0 0.2 0.2 {}
T {same piece} 140 1340 0 0 0.2 0.2 {}
T {segment 3, 8 steps, same piece as segment 4} 140 1440 0 0 0.2 0.2 {}
T {same piece} 140 1540 0 0 0.2 0.2 {}
T {segment 2, 4 steps} 140 1640 0 0 0.2 0.2 {}
T {segment 1, 2 steps} 140 1740 0 0 0.2 0.2 {}
T {segment 0, 1 step, at the vcm end} 140 1840 0 0 0.2 0.2 {}
T {m1: 8 um keeps ron under 20 kohm at ss,
-20 c and vdd/2 with margin, five in series
at code 0 add about 0.1% at tt
m2: same width as the nmos, both are
near threshold at vdd/2 in the slow corner} 540 1170 0 0 0.2 0.2 {}
T {smallest kit inverter, each
switch gate is about 10 ff} -600 1230 0 0 0.2 0.2 {}
T {m3, m4: as m1, m2} 540 1470 0 0 0.2 0.2 {}
T {same inverter} -600 1530 0 0 0.2 0.2 {}
T {m5, m6: as m1, m2} 540 1620 0 0 0.2 0.2 {}
T {same inverter} -600 1680 0 0 0.2 0.2 {}
T {m7, m8: as m1, m2} 540 1720 0 0 0.2 0.2 {}
T {same inverter} -600 1780 0 0 0.2 0.2 {}
T {m9, m10: as m1, m2} 540 1820 0 0 0.2 0.2 {}
T {same inverter} -600 1880 0 0 0.2 0.2 {}
T {cw1 to cw5: estimated wire loads,
lines to the switch row} -280 910 0 0 0.2 0.2 {}
N 0 0 0 20 {lab=a}
N 0 80 0 100 {lab=f1}
N 0 100 0 120 {lab=f1}
N 0 180 0 200 {lab=f2}
N 0 200 0 220 {lab=f2}
N 0 280 0 300 {lab=f3}
N 0 300 0 320 {lab=f3}
N 0 380 0 400 {lab=f4}
N 0 400 0 420 {lab=f4}
N 0 480 0 500 {lab=f5}
N 0 500 0 520 {lab=f5}
N 0 580 0 600 {lab=f6}
N 0 600 0 620 {lab=f6}
N 0 680 0 700 {lab=f7}
N 0 700 0 720 {lab=f7}
N 0 780 0 800 {lab=f8}
N 0 800 0 820 {lab=f8}
N 0 880 0 900 {lab=f9}
N 0 900 0 920 {lab=f9}
N 0 980 0 1000 {lab=k5}
N 0 1000 0 1020 {lab=k5}
N 0 1080 0 1100 {lab=g1}
N 0 1100 0 1120 {lab=g1}
N 0 1180 0 1200 {lab=g2}
N 0 1200 0 1220 {lab=g2}
N 0 1280 0 1300 {lab=g3}
N 0 1300 0 1320 {lab=g3}
N 0 1380 0 1400 {lab=k4}
N 0 1400 0 1420 {lab=k4}
N 0 1480 0 1500 {lab=h1}
N 0 1500 0 1520 {lab=h1}
N 0 1580 0 1600 {lab=k3}
N 0 1600 0 1620 {lab=k3}
N 0 1680 0 1700 {lab=k2}
N 0 1700 0 1720 {lab=k2}
N 0 1780 0 1800 {lab=k1}
N 0 1800 0 1820 {lab=k1}
N 0 1880 0 1900 {lab=b}
N -700 -40 0 -40 {lab=a}
N 0 -40 0 0 {lab=a}
N 0 1900 0 1960 {lab=b}
N -700 1960 0 1960 {lab=b}
N -240 1000 -80 1000 {lab=k5}
N -80 1000 0 1000 {lab=k5}
N 0 1000 440 1000 {lab=k5}
N -240 1400 -80 1400 {lab=k4}
N -80 1400 0 1400 {lab=k4}
N 0 1400 440 1400 {lab=k4}
N -240 1600 -80 1600 {lab=k3}
N -80 1600 0 1600 {lab=k3}
N 0 1600 440 1600 {lab=k3}
N -240 1700 -80 1700 {lab=k2}
N -80 1700 0 1700 {lab=k2}
N 0 1700 440 1700 {lab=k2}
N -240 1800 -80 1800 {lab=k1}
N -80 1800 0 1800 {lab=k1}
N 0 1800 440 1800 {lab=k1}
N -240 1900 -80 1900 {lab=b}
N -80 1900 0 1900 {lab=b}
N 0 1900 440 1900 {lab=b}
N -240 1000 -240 1170 {lab=k5}
N -240 1230 -240 1400 {lab=k4}
N 440 1000 440 1170 {lab=k5}
N 440 1230 440 1400 {lab=k4}
N -200 1200 -180 1200 {lab=t4_n}
N 400 1200 380 1200 {lab=t4}
N -240 1200 -250 1200 {lab=vss}
N 440 1200 450 1200 {lab=vdd}
N -700 1200 -600 1200 {lab=t4}
N -520 1200 -480 1200 {lab=t4_n}
N -240 1400 -240 1470 {lab=k4}
N -240 1530 -240 1600 {lab=k3}
N 440 1400 440 1470 {lab=k4}
N 440 1530 440 1600 {lab=k3}
N -200 1500 -180 1500 {lab=t3_n}
N 400 1500 380 1500 {lab=t3}
N -240 1500 -250 1500 {lab=vss}
N 440 1500 450 1500 {lab=vdd}
N -700 1500 -600 1500 {lab=t3}
N -520 1500 -480 1500 {lab=t3_n}
N -240 1600 -240 1620 {lab=k3}
N -240 1680 -240 1700 {lab=k2}
N 440 1600 440 1620 {lab=k3}
N 440 1680 440 1700 {lab=k2}
N -200 1650 -180 1650 {lab=t2_n}
N 400 1650 380 1650 {lab=t2}
N -240 1650 -250 1650 {lab=vss}
N 440 1650 450 1650 {lab=vdd}
N -700 1650 -600 1650 {lab=t2}
N -520 1650 -480 1650 {lab=t2_n}
N -240 1700 -240 1720 {lab=k2}
N -240 1780 -240 1800 {lab=k1}
N 440 1700 440 1720 {lab=k2}
N 440 1780 440 1800 {lab=k1}
N -200 1750 -180 1750 {lab=t1_n}
N 400 1750 380 1750 {lab=t1}
N -240 1750 -250 1750 {lab=vss}
N 440 1750 450 1750 {lab=vdd}
N -700 1750 -600 1750 {lab=t1}
N -520 1750 -480 1750 {lab=t1_n}
N -240 1800 -240 1820 {lab=k1}
N -240 1880 -240 1900 {lab=b}
N 440 1800 440 1820 {lab=k1}
N 440 1880 440 1900 {lab=b}
N -200 1850 -180 1850 {lab=t0_n}
N 400 1850 380 1850 {lab=t0}
N -240 1850 -250 1850 {lab=vss}
N 440 1850 450 1850 {lab=vdd}
N -700 1850 -600 1850 {lab=t0}
N -520 1850 -480 1850 {lab=t0_n}
N -250 960 -250 1200 {lab=vss}
N -250 1200 -250 1500 {lab=vss}
N -250 1500 -250 1650 {lab=vss}
N -250 1650 -250 1750 {lab=vss}
N -250 1750 -250 1850 {lab=vss}
N 450 960 450 1200 {lab=vdd}
N 450 1200 450 1500 {lab=vdd}
N 450 1500 450 1650 {lab=vdd}
N 450 1650 450 1750 {lab=vdd}
N 450 1750 450 1850 {lab=vdd}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R1 w=0.5u l=1201.205u b=0 m=1 body=vss model=rppd spiceprefix=X value=610.1k}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R2 w=0.5u l=1201.205u b=0 m=1 body=vss model=rppd spiceprefix=X value=610.1k}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R3 w=0.5u l=1201.205u b=0 m=1 body=vss model=rppd spiceprefix=X value=610.1k}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=R4 w=0.5u l=1201.205u b=0 m=1 body=vss model=rppd spiceprefix=X value=610.1k}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R5 w=0.5u l=1201.205u b=0 m=1 body=vss model=rppd spiceprefix=X value=610.1k}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=R6 w=0.5u l=1201.205u b=0 m=1 body=vss model=rppd spiceprefix=X value=610.1k}
C {sg13g2_pr/rppd.sym} 0 650 0 0 {name=R7 w=0.5u l=1201.205u b=0 m=1 body=vss model=rppd spiceprefix=X value=610.1k}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R8 w=0.5u l=1201.205u b=0 m=1 body=vss model=rppd spiceprefix=X value=610.1k}
C {sg13g2_pr/rppd.sym} 0 850 0 0 {name=R9 w=0.5u l=1201.205u b=0 m=1 body=vss model=rppd spiceprefix=X value=610.1k}
C {sg13g2_pr/rppd.sym} 0 950 0 0 {name=R10 w=0.5u l=1201.205u b=0 m=1 body=vss model=rppd spiceprefix=X value=610.1k}
C {sg13g2_pr/rppd.sym} 0 1050 0 0 {name=R11 w=0.5u l=978.87u b=0 m=1 body=vss model=rppd spiceprefix=X value=497.2k}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=R12 w=0.5u l=978.87u b=0 m=1 body=vss model=rppd spiceprefix=X value=497.2k}
C {sg13g2_pr/rppd.sym} 0 1250 0 0 {name=R13 w=0.5u l=978.87u b=0 m=1 body=vss model=rppd spiceprefix=X value=497.2k}
C {sg13g2_pr/rppd.sym} 0 1350 0 0 {name=R14 w=0.5u l=978.87u b=0 m=1 body=vss model=rppd spiceprefix=X value=497.2k}
C {sg13g2_pr/rppd.sym} 0 1450 0 0 {name=R15 w=0.5u l=978.87u b=0 m=1 body=vss model=rppd spiceprefix=X value=497.2k}
C {sg13g2_pr/rppd.sym} 0 1550 0 0 {name=R16 w=0.5u l=978.87u b=0 m=1 body=vss model=rppd spiceprefix=X value=497.2k}
C {sg13g2_pr/rppd.sym} 0 1650 0 0 {name=R17 w=0.5u l=978.87u b=0 m=1 body=vss model=rppd spiceprefix=X value=497.2k}
C {sg13g2_pr/rppd.sym} 0 1750 0 0 {name=R18 w=0.5u l=489.295u b=0 m=1 body=vss model=rppd spiceprefix=X value=248.6k}
C {sg13g2_pr/rppd.sym} 0 1850 0 0 {name=R19 w=0.5u l=244.51u b=0 m=1 body=vss model=rppd spiceprefix=X value=124.3k}
C {devices/iopin.sym} -700 -40 0 1 {name=p1 lab=a sim_pinnumber=1}
C {devices/iopin.sym} -700 1960 0 1 {name=p2 lab=b sim_pinnumber=2}
C {devices/lab_wire.sym} 0 100 0 0 {name=l1 sig_type=std_logic lab=f1}
C {devices/lab_wire.sym} 0 200 0 0 {name=l2 sig_type=std_logic lab=f2}
C {devices/lab_wire.sym} 0 300 0 0 {name=l3 sig_type=std_logic lab=f3}
C {devices/lab_wire.sym} 0 400 0 0 {name=l4 sig_type=std_logic lab=f4}
C {devices/lab_wire.sym} 0 500 0 0 {name=l5 sig_type=std_logic lab=f5}
C {devices/lab_wire.sym} 0 600 0 0 {name=l6 sig_type=std_logic lab=f6}
C {devices/lab_wire.sym} 0 700 0 0 {name=l7 sig_type=std_logic lab=f7}
C {devices/lab_wire.sym} 0 800 0 0 {name=l8 sig_type=std_logic lab=f8}
C {devices/lab_wire.sym} 0 900 0 0 {name=l9 sig_type=std_logic lab=f9}
C {devices/lab_wire.sym} 0 1000 0 0 {name=l10 sig_type=std_logic lab=k5}
C {devices/lab_wire.sym} 0 1100 0 0 {name=l11 sig_type=std_logic lab=g1}
C {devices/lab_wire.sym} 0 1200 0 0 {name=l12 sig_type=std_logic lab=g2}
C {devices/lab_wire.sym} 0 1300 0 0 {name=l13 sig_type=std_logic lab=g3}
C {devices/lab_wire.sym} 0 1400 0 0 {name=l14 sig_type=std_logic lab=k4}
C {devices/lab_wire.sym} 0 1500 0 0 {name=l15 sig_type=std_logic lab=h1}
C {devices/lab_wire.sym} 0 1600 0 0 {name=l16 sig_type=std_logic lab=k3}
C {devices/lab_wire.sym} 0 1700 0 0 {name=l17 sig_type=std_logic lab=k2}
C {devices/lab_wire.sym} 0 1800 0 0 {name=l18 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1200 0 1 {name=M1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 2 1 {name=M2 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 1200 0 1 {name=l19 sig_type=std_logic lab=t4_n}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l20 sig_type=std_logic lab=t4}
C {devices/ipin.sym} -700 1200 0 0 {name=p3 lab=t4 sim_pinnumber=3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 1200 0 0 {name=XU1 VDD=vdd VSS=vss}
C {devices/lab_pin.sym} -480 1200 0 1 {name=l21 sig_type=std_logic lab=t4_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1500 0 1 {name=M3 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1500 2 1 {name=M4 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 1500 0 1 {name=l22 sig_type=std_logic lab=t3_n}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l23 sig_type=std_logic lab=t3}
C {devices/ipin.sym} -700 1500 0 0 {name=p4 lab=t3 sim_pinnumber=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 1500 0 0 {name=XU2 VDD=vdd VSS=vss}
C {devices/lab_pin.sym} -480 1500 0 1 {name=l24 sig_type=std_logic lab=t3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1650 0 1 {name=M5 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1650 2 1 {name=M6 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 1650 0 1 {name=l25 sig_type=std_logic lab=t2_n}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l26 sig_type=std_logic lab=t2}
C {devices/ipin.sym} -700 1650 0 0 {name=p5 lab=t2 sim_pinnumber=5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 1650 0 0 {name=XU3 VDD=vdd VSS=vss}
C {devices/lab_pin.sym} -480 1650 0 1 {name=l27 sig_type=std_logic lab=t2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1750 0 1 {name=M7 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1750 2 1 {name=M8 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 1750 0 1 {name=l28 sig_type=std_logic lab=t1_n}
C {devices/lab_pin.sym} 380 1750 0 0 {name=l29 sig_type=std_logic lab=t1}
C {devices/ipin.sym} -700 1750 0 0 {name=p6 lab=t1 sim_pinnumber=6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 1750 0 0 {name=XU4 VDD=vdd VSS=vss}
C {devices/lab_pin.sym} -480 1750 0 1 {name=l30 sig_type=std_logic lab=t1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1850 0 1 {name=M9 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1850 2 1 {name=M10 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 1850 0 1 {name=l31 sig_type=std_logic lab=t0_n}
C {devices/lab_pin.sym} 380 1850 0 0 {name=l32 sig_type=std_logic lab=t0}
C {devices/ipin.sym} -700 1850 0 0 {name=p7 lab=t0 sim_pinnumber=7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 1850 0 0 {name=XU5 VDD=vdd VSS=vss}
C {devices/lab_pin.sym} -480 1850 0 1 {name=l33 sig_type=std_logic lab=t0_n}
C {devices/iopin.sym} -250 960 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {devices/iopin.sym} 450 960 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {devices/capa.sym} -80 1030 0 0 {name=CW1 value=3f m=1}
C {devices/lab_pin.sym} -80 1060 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/capa.sym} -80 1430 0 0 {name=CW2 value=3f m=1}
C {devices/lab_pin.sym} -80 1460 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/capa.sym} -80 1630 0 0 {name=CW3 value=3f m=1}
C {devices/lab_pin.sym} -80 1660 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/capa.sym} -80 1730 0 0 {name=CW4 value=3f m=1}
C {devices/lab_pin.sym} -80 1760 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/capa.sym} -80 1830 0 0 {name=CW5 value=3f m=1}
C {devices/lab_pin.sym} -80 1860 0 0 {name=l38 sig_type=std_logic lab=vss}
