v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/z_lowpass.py, edit the script and run it again
}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/z_lowpass.py, edit the script and run it again} -700 -200 0 0 0.3 0.3 {}
T {r0 = 2.007 mohm, a quarter of the filter resistor
Rg(code) = r0 (0.76 + 0.015484 code)
Cg(code) = cfix + cstep code, cfix = 1.341 pf, cstep = 67.88 ff
tau_z follows Rg times a bank trimmed by the same code
cmim units are square, side = sqrt(C / 1.5 ff/um2) on the 5 nm grid} 140 -140 0 0 0.25 0.25 {}
T {one of 4 equal sections of the fixed part} 140 40 0 0 0.2 0.2 {}
T {same section} 140 140 0 0 0.2 0.2 {}
T {same section} 140 240 0 0 0.2 0.2 {}
T {same section} 140 340 0 0 0.2 0.2 {}
T {segment 4, 16 steps} 140 440 0 0 0.2 0.2 {}
T {segment 3, 8 steps} 140 540 0 0 0.2 0.2 {}
T {segment 2, 4 steps} 140 640 0 0 0.2 0.2 {}
T {segment 1, 2 steps} 140 740 0 0 0.2 0.2 {}
T {segment 0, 1 step, at the copy gate} 140 840 0 0 0.2 0.2 {}
T {m1: ron stays under 100 kohm beside a 500 kohm
segment, and no dc current flows through it
m2: the string sits near vdd - 0.3 v,
where the pmos conducts} 540 420 0 0 0.2 0.2 {}
T {smallest kit inverter} -600 480 0 0 0.2 0.2 {}
T {m3, m4: as m1, m2} 540 520 0 0 0.2 0.2 {}
T {same inverter} -600 580 0 0 0.2 0.2 {}
T {m5, m6: as m1, m2} 540 620 0 0 0.2 0.2 {}
T {same inverter} -600 680 0 0 0.2 0.2 {}
T {m7, m8: as m1, m2} 540 720 0 0 0.2 0.2 {}
T {same inverter} -600 780 0 0 0.2 0.2 {}
T {m9, m10: as m1, m2} 540 820 0 0 0.2 0.2 {}
T {same inverter} -600 880 0 0 0.2 0.2 {}
T {cw1, cw2: estimated wire loads} -280 330 0 0 0.2 0.2 {}
T {xc1 to xc4: cfix in 4 equal units
to vdd, the source rail of the copy} 880 790 0 0 0.2 0.2 {}
T {xc5 to xc9 are in circuit when their bit is 1
m11 to m15: long, because a short switch leaks
enough at 85 c to keep an open unit in circuit,
and its 1 mohm of ron is nothing against the unit's reactance} 1730 770 0 0 0.2 0.2 {}
T {16 steps} 1790 1110 0 0 0.2 0.2 {}
T {8 steps} 2010 1110 0 0 0.2 0.2 {}
T {4 steps} 2230 1110 0 0 0.2 0.2 {}
T {2 steps} 2450 1110 0 0 0.2 0.2 {}
T {1 step} 2670 1110 0 0 0.2 0.2 {}
N 0 0 0 20 {lab=cc}
N 0 80 0 100 {lab=f1}
N 0 100 0 120 {lab=f1}
N 0 180 0 200 {lab=f2}
N 0 200 0 220 {lab=f2}
N 0 280 0 300 {lab=f3}
N 0 300 0 320 {lab=f3}
N 0 380 0 400 {lab=k5}
N 0 400 0 420 {lab=k5}
N 0 480 0 500 {lab=k4}
N 0 500 0 520 {lab=k4}
N 0 580 0 600 {lab=k3}
N 0 600 0 620 {lab=k3}
N 0 680 0 700 {lab=k2}
N 0 700 0 720 {lab=k2}
N 0 780 0 800 {lab=k1}
N 0 800 0 820 {lab=k1}
N 0 880 0 900 {lab=za}
N -700 -40 0 -40 {lab=cc}
N 0 -40 0 0 {lab=cc}
N -240 400 -80 400 {lab=k5}
N -80 400 0 400 {lab=k5}
N 0 400 440 400 {lab=k5}
N -240 500 -80 500 {lab=k4}
N -80 500 0 500 {lab=k4}
N 0 500 440 500 {lab=k4}
N -240 600 -80 600 {lab=k3}
N -80 600 0 600 {lab=k3}
N 0 600 440 600 {lab=k3}
N -240 700 -80 700 {lab=k2}
N -80 700 0 700 {lab=k2}
N 0 700 440 700 {lab=k2}
N -240 800 -80 800 {lab=k1}
N -80 800 0 800 {lab=k1}
N 0 800 440 800 {lab=k1}
N -240 900 -80 900 {lab=za}
N -80 900 0 900 {lab=za}
N 0 900 440 900 {lab=za}
N -240 400 -240 420 {lab=k5}
N -240 480 -240 500 {lab=k4}
N 440 400 440 420 {lab=k5}
N 440 480 440 500 {lab=k4}
N -200 450 -180 450 {lab=t4_n}
N 400 450 380 450 {lab=t4}
N -240 450 -250 450 {lab=vss}
N 440 450 450 450 {lab=vdd}
N -700 450 -600 450 {lab=t4}
N -520 450 -480 450 {lab=t4_n}
N -240 500 -240 520 {lab=k4}
N -240 580 -240 600 {lab=k3}
N 440 500 440 520 {lab=k4}
N 440 580 440 600 {lab=k3}
N -200 550 -180 550 {lab=t3_n}
N 400 550 380 550 {lab=t3}
N -240 550 -250 550 {lab=vss}
N 440 550 450 550 {lab=vdd}
N -700 550 -600 550 {lab=t3}
N -520 550 -480 550 {lab=t3_n}
N -240 600 -240 620 {lab=k3}
N -240 680 -240 700 {lab=k2}
N 440 600 440 620 {lab=k3}
N 440 680 440 700 {lab=k2}
N -200 650 -180 650 {lab=t2_n}
N 400 650 380 650 {lab=t2}
N -240 650 -250 650 {lab=vss}
N 440 650 450 650 {lab=vdd}
N -700 650 -600 650 {lab=t2}
N -520 650 -480 650 {lab=t2_n}
N -240 700 -240 720 {lab=k2}
N -240 780 -240 800 {lab=k1}
N 440 700 440 720 {lab=k2}
N 440 780 440 800 {lab=k1}
N -200 750 -180 750 {lab=t1_n}
N 400 750 380 750 {lab=t1}
N -240 750 -250 750 {lab=vss}
N 440 750 450 750 {lab=vdd}
N -700 750 -600 750 {lab=t1}
N -520 750 -480 750 {lab=t1_n}
N -240 800 -240 820 {lab=k1}
N -240 880 -240 900 {lab=za}
N 440 800 440 820 {lab=k1}
N 440 880 440 900 {lab=za}
N -200 850 -180 850 {lab=t0_n}
N 400 850 380 850 {lab=t0}
N -240 850 -250 850 {lab=vss}
N 440 850 450 850 {lab=vdd}
N -700 850 -600 850 {lab=t0}
N -520 850 -480 850 {lab=t0_n}
N -250 360 -250 450 {lab=vss}
N -250 450 -250 550 {lab=vss}
N -250 550 -250 650 {lab=vss}
N -250 650 -250 750 {lab=vss}
N -250 750 -250 850 {lab=vss}
N 450 360 450 450 {lab=vdd}
N 450 450 450 550 {lab=vdd}
N 450 550 450 650 {lab=vdd}
N 450 650 450 750 {lab=vdd}
N 450 750 450 850 {lab=vdd}
N 0 900 0 1090 {lab=za}
N 900 850 900 970 {lab=vdd}
N 900 1030 900 1090 {lab=za}
N 1100 850 1100 970 {lab=vdd}
N 1100 1030 1100 1090 {lab=za}
N 1300 850 1300 970 {lab=vdd}
N 1300 1030 1300 1090 {lab=za}
N 1500 850 1500 970 {lab=vdd}
N 1500 1030 1500 1090 {lab=za}
N 1810 1030 1810 1090 {lab=za}
N 1810 850 1810 880 {lab=vdd}
N 1810 940 1810 970 {lab=c4}
N 1810 910 1830 910 {lab=vdd}
N 1830 910 1830 850 {lab=vdd}
N 1770 910 1750 910 {lab=t4_n}
N 2030 1030 2030 1090 {lab=za}
N 2030 850 2030 880 {lab=vdd}
N 2030 940 2030 970 {lab=c3}
N 2030 910 2050 910 {lab=vdd}
N 2050 910 2050 850 {lab=vdd}
N 1990 910 1970 910 {lab=t3_n}
N 2250 1030 2250 1090 {lab=za}
N 2250 850 2250 880 {lab=vdd}
N 2250 940 2250 970 {lab=c2}
N 2250 910 2270 910 {lab=vdd}
N 2270 910 2270 850 {lab=vdd}
N 2210 910 2190 910 {lab=t2_n}
N 2470 1030 2470 1090 {lab=za}
N 2470 850 2470 880 {lab=vdd}
N 2470 940 2470 970 {lab=c1}
N 2470 910 2490 910 {lab=vdd}
N 2490 910 2490 850 {lab=vdd}
N 2430 910 2410 910 {lab=t1_n}
N 2690 1030 2690 1090 {lab=za}
N 2690 850 2690 880 {lab=vdd}
N 2690 940 2690 970 {lab=c0}
N 2690 910 2710 910 {lab=vdd}
N 2710 910 2710 850 {lab=vdd}
N 2650 910 2630 910 {lab=t0_n}
N 450 850 900 850 {lab=vdd}
N 900 850 1100 850 {lab=vdd}
N 1100 850 1300 850 {lab=vdd}
N 1300 850 1500 850 {lab=vdd}
N 1500 850 1810 850 {lab=vdd}
N 1810 850 1830 850 {lab=vdd}
N 1830 850 2030 850 {lab=vdd}
N 2030 850 2050 850 {lab=vdd}
N 2050 850 2250 850 {lab=vdd}
N 2250 850 2270 850 {lab=vdd}
N 2270 850 2470 850 {lab=vdd}
N 2470 850 2490 850 {lab=vdd}
N 2490 850 2690 850 {lab=vdd}
N 2690 850 2710 850 {lab=vdd}
N -700 1090 0 1090 {lab=za}
N 0 1090 900 1090 {lab=za}
N 900 1090 1100 1090 {lab=za}
N 1100 1090 1300 1090 {lab=za}
N 1300 1090 1500 1090 {lab=za}
N 1500 1090 1810 1090 {lab=za}
N 1810 1090 2030 1090 {lab=za}
N 2030 1090 2250 1090 {lab=za}
N 2250 1090 2470 1090 {lab=za}
N 2470 1090 2690 1090 {lab=za}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R1 w=0.5u l=750.65u b=0 m=1 body=vss model=rppd spiceprefix=X value=381.3k}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R2 w=0.5u l=750.65u b=0 m=1 body=vss model=rppd spiceprefix=X value=381.3k}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R3 w=0.5u l=750.65u b=0 m=1 body=vss model=rppd spiceprefix=X value=381.3k}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=R4 w=0.5u l=750.65u b=0 m=1 body=vss model=rppd spiceprefix=X value=381.3k}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R5 w=0.5u l=978.87u b=0 m=1 body=vss model=rppd spiceprefix=X value=497.2k}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=R6 w=0.5u l=489.295u b=0 m=1 body=vss model=rppd spiceprefix=X value=248.6k}
C {sg13g2_pr/rppd.sym} 0 650 0 0 {name=R7 w=0.5u l=244.51u b=0 m=1 body=vss model=rppd spiceprefix=X value=124.3k}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R8 w=0.5u l=122.115u b=0 m=1 body=vss model=rppd spiceprefix=X value=62.2k}
C {sg13g2_pr/rppd.sym} 0 850 0 0 {name=R9 w=0.5u l=60.92u b=0 m=1 body=vss model=rppd spiceprefix=X value=31.1k}
C {devices/iopin.sym} -700 -40 0 1 {name=p1 lab=cc sim_pinnumber=1}
C {devices/lab_wire.sym} 0 100 0 0 {name=l1 sig_type=std_logic lab=f1}
C {devices/lab_wire.sym} 0 200 0 0 {name=l2 sig_type=std_logic lab=f2}
C {devices/lab_wire.sym} 0 300 0 0 {name=l3 sig_type=std_logic lab=f3}
C {devices/lab_wire.sym} 0 400 0 0 {name=l4 sig_type=std_logic lab=k5}
C {devices/lab_wire.sym} 0 500 0 0 {name=l5 sig_type=std_logic lab=k4}
C {devices/lab_wire.sym} 0 600 0 0 {name=l6 sig_type=std_logic lab=k3}
C {devices/lab_wire.sym} 0 700 0 0 {name=l7 sig_type=std_logic lab=k2}
C {devices/lab_wire.sym} 0 800 0 0 {name=l8 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 450 0 1 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 450 2 1 {name=M2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 450 0 1 {name=l9 sig_type=std_logic lab=t4_n}
C {devices/lab_pin.sym} 380 450 0 0 {name=l10 sig_type=std_logic lab=t4}
C {devices/ipin.sym} -700 450 0 0 {name=p3 lab=t4 sim_pinnumber=3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 450 0 0 {name=XU1 VDD=vdd VSS=vss}
C {devices/lab_pin.sym} -480 450 0 1 {name=l11 sig_type=std_logic lab=t4_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 550 0 1 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 550 2 1 {name=M4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 550 0 1 {name=l12 sig_type=std_logic lab=t3_n}
C {devices/lab_pin.sym} 380 550 0 0 {name=l13 sig_type=std_logic lab=t3}
C {devices/ipin.sym} -700 550 0 0 {name=p4 lab=t3 sim_pinnumber=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 550 0 0 {name=XU2 VDD=vdd VSS=vss}
C {devices/lab_pin.sym} -480 550 0 1 {name=l14 sig_type=std_logic lab=t3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 650 0 1 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 650 2 1 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 650 0 1 {name=l15 sig_type=std_logic lab=t2_n}
C {devices/lab_pin.sym} 380 650 0 0 {name=l16 sig_type=std_logic lab=t2}
C {devices/ipin.sym} -700 650 0 0 {name=p5 lab=t2 sim_pinnumber=5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 650 0 0 {name=XU3 VDD=vdd VSS=vss}
C {devices/lab_pin.sym} -480 650 0 1 {name=l17 sig_type=std_logic lab=t2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 750 0 1 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 750 2 1 {name=M8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 750 0 1 {name=l18 sig_type=std_logic lab=t1_n}
C {devices/lab_pin.sym} 380 750 0 0 {name=l19 sig_type=std_logic lab=t1}
C {devices/ipin.sym} -700 750 0 0 {name=p6 lab=t1 sim_pinnumber=6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 750 0 0 {name=XU4 VDD=vdd VSS=vss}
C {devices/lab_pin.sym} -480 750 0 1 {name=l20 sig_type=std_logic lab=t1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 850 0 1 {name=M9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 850 2 1 {name=M10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 850 0 1 {name=l21 sig_type=std_logic lab=t0_n}
C {devices/lab_pin.sym} 380 850 0 0 {name=l22 sig_type=std_logic lab=t0}
C {devices/ipin.sym} -700 850 0 0 {name=p7 lab=t0 sim_pinnumber=7}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 850 0 0 {name=XU5 VDD=vdd VSS=vss}
C {devices/lab_pin.sym} -480 850 0 1 {name=l23 sig_type=std_logic lab=t0_n}
C {devices/iopin.sym} -250 360 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {devices/iopin.sym} 450 360 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {devices/capa.sym} -80 930 0 0 {name=CW1 value=3f m=1}
C {devices/lab_pin.sym} -80 960 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/capa.sym} -80 430 0 0 {name=CW2 value=2f m=1}
C {devices/lab_pin.sym} -80 460 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -700 1090 0 1 {name=p2 lab=za sim_pinnumber=2}
C {sg13g2_pr/cap_cmim.sym} 900 1000 2 1 {name=C1 model=cap_cmim w=14.95e-6 l=14.95e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 1000 2 1 {name=C2 model=cap_cmim w=14.95e-6 l=14.95e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 2 1 {name=C3 model=cap_cmim w=14.95e-6 l=14.95e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 2 1 {name=C4 model=cap_cmim w=14.95e-6 l=14.95e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1810 1000 2 1 {name=C5 model=cap_cmim w=26.91e-6 l=26.91e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1790 910 0 0 {name=M11 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 1810 970 0 0 {name=l26 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 1750 910 0 0 {name=l27 sig_type=std_logic lab=t4_n}
C {sg13g2_pr/cap_cmim.sym} 2030 1000 2 1 {name=C6 model=cap_cmim w=19.025e-6 l=19.025e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2010 910 0 0 {name=M12 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 2030 970 0 0 {name=l28 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1970 910 0 0 {name=l29 sig_type=std_logic lab=t3_n}
C {sg13g2_pr/cap_cmim.sym} 2250 1000 2 1 {name=C7 model=cap_cmim w=13.455e-6 l=13.455e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2230 910 0 0 {name=M13 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 2250 970 0 0 {name=l30 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2190 910 0 0 {name=l31 sig_type=std_logic lab=t2_n}
C {sg13g2_pr/cap_cmim.sym} 2470 1000 2 1 {name=C8 model=cap_cmim w=9.515e-6 l=9.515e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 910 0 0 {name=M14 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 2470 970 0 0 {name=l32 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2410 910 0 0 {name=l33 sig_type=std_logic lab=t1_n}
C {sg13g2_pr/cap_cmim.sym} 2690 1000 2 1 {name=C9 model=cap_cmim w=6.725e-6 l=6.725e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2670 910 0 0 {name=M15 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 2690 970 0 0 {name=l34 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 2630 910 0 0 {name=l35 sig_type=std_logic lab=t0_n}
