v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd lengths are l = R weff / rsh on the 5 nm grid, with
rsh = 260 ohm and weff = 0.512u, because the rppd model
widens the 0.5 um line by 12 nm} -300 -540 0 0 0.2 0.2 {}
T {mb1: ib diode at 100 na, 256 um2,
every ib mirror has l = 16 um and
50 mv on its resistor} -15 137 0 1 0.2 0.2 {}
T {rb1: 50 mv, the same drop
in every ib mirror} 15 256 0 0 0.2 0.2 {}
T {mb3: fold reference at half the current} 285 -203 0 1 0.2 0.2 {}
T {rb3: 60 mv, as rf1} 435 -360 0 0 0.2 0.2 {}
T {mb2: 100 na into the
fold reference} 315 137 0 0 0.2 0.2 {}
T {rb2: as rb1} 285 256 0 1 0.2 0.2 {}
T {mn4: as mn3} 575 57 0 0 0.2 0.2 {}
T {mn2: as mn1} 575 157 0 0 0.2 0.2 {}
T {rn2: as rn1} 545 256 0 1 0.2 0.2 {}
T {mc1: fold cascode, 40 na} 545 -63 0 1 0.2 0.2 {}
T {mf1: 200 na fold source, wide so it stays
in weak inversion and saturated with
0.13 v at ff, 85 c and 1.08 v} 995 -203 0 0 0.2 0.2 {}
T {rf1: 60 mv degeneration, all that
fits above the cascodes} 845 -360 0 1 0.2 0.2 {}
T {m1: 144 um2, w/l 16, so that the tail
keeps its vds with y at vcm - 225 mv (ss,
-20 c) and m1 its own at vcm + 225 mv (ff)} 965 -23 0 1 0.2 0.2 {}
T {mt1: 80 na tail, 205 um2 because
tail mismatch over gm is offset,
w/l 0.8 for a small vds} 965 137 0 1 0.2 0.2 {}
T {rt1: 50 mv, all that fits under
the pair at vcm - 225 mv} 995 256 0 0 0.2 0.2 {}
T {r12a: half of 4.1 mohm, rppd sets the gm of the pair} 1040 25 0 0 0.2 0.2 {}
T {r12b: other half, split for a symmetric layout} 1040 45 0 0 0.2 0.2 {}
T {m2: as m1} 1395 -23 0 0 0.2 0.2 {}
T {mt2: as mt1} 1395 137 0 0 0.2 0.2 {}
T {rt2: as rt1} 1365 256 0 1 0.2 0.2 {}
T {m3: as m1} 1765 -23 0 1 0.2 0.2 {}
T {mt3: as mt1} 1765 137 0 1 0.2 0.2 {}
T {rt3: as rt1} 1795 256 0 0 0.2 0.2 {}
T {r34a: as r12a, the gm ratio of
the pairs is a resistor ratio} 1840 25 0 0 0.2 0.2 {}
T {r34b: as r12b} 1840 57 0 0 0.2 0.2 {}
T {mf2: as mf1} 2195 -203 0 0 0.2 0.2 {}
T {rf2: as rf1} 2045 -360 0 1 0.2 0.2 {}
T {m4: as m1} 2195 -23 0 0 0.2 0.2 {}
T {mt4: as mt1} 2195 137 0 0 0.2 0.2 {}
T {rt4: as rt1} 2165 256 0 1 0.2 0.2 {}
T {mc2: as mc1} 2555 -63 0 0 0.2 0.2 {}
T {mn3: self-cascode top, ratio 256} 2555 57 0 0 0.2 0.2 {}
T {mn1: 40 na mirror, 0.1 v
degeneration, 32 um2} 2555 157 0 0 0.2 0.2 {}
T {rn1: 0.1 v, mirror mismatch over
gm stays under 1 mv} 2525 256 0 1 0.2 0.2 {}
T {rb5: 0.16 v, the fold sources and their
resistors sit inside it; fa stays high
enough for m1 at vcm + 225 mv} 3075 -360 0 0 0.2 0.2 {}
T {mb5: density of mc1, vcp sits 0.22 v
plus a vsg below vdd} 2925 -203 0 1 0.2 0.2 {}
T {mb4: 100 na into the cascode bias} 2955 137 0 0 0.2 0.2 {}
T {rb4: as rb1} 2925 256 0 1 0.2 0.2 {}
T {cc: 54 ff, smallest that keeps the
margin, the copy carries its lead} 3545 -205 0 1 0.2 0.2 {}
T {mxp: 64 um2, source on px; w/l 1/4
so that its vsg keeps mc1 saturated
above cc with only 30 mv on px} 3775 -203 0 0 0.2 0.2 {}
T {mxpc: cascode, holds mxp and mzp
at the same drain voltage} 3775 -63 0 0 0.2 0.2 {}
T {mxnc: self-cascode top, 160 times the
strength of mxn; no larger, because its
gate leakage at 85 c moves ibx} 3775 97 0 0 0.2 0.2 {}
T {mxn: current-source half, 128 um2,
60 mv on nx} 3775 197 0 0 0.2 0.2 {}
T {mzp: copy of mxp, gate through
the z low-pass, source on pz} 4165 -203 0 1 0.2 0.2 {}
T {mzpc: as mxpc} 4165 -63 0 1 0.2 0.2 {}
T {mznc: as mxnc} 4165 97 0 1 0.2 0.2 {}
T {mzn: copy of mxn,
degenerated on nz} 4165 197 0 1 0.2 0.2 {}
T {mx1c: self-cascode top, as mxnc} 4515 97 0 0 0.2 0.2 {}
T {mx1: ibx diode, degenerated
on nr} 4515 197 0 0 0.2 0.2 {}
T {rcp: 0.23 v at 100 na, about 0.2 v
across the copy behind 30 mv on pz,
and its cascode still saturated with
z at vcm + 225 mv} 4935 -360 0 0 0.2 0.2 {}
T {mcp: density of mxpc} 4785 -203 0 1 0.2 0.2 {}
T {mcs: 100 na} 4785 137 0 1 0.2 0.2 {}
T {rcs: as rb1} 4815 256 0 0 0.2 0.2 {}
N -300 -420 290 -420 {lab=vdd}
N 290 -420 300 -420 {lab=vdd}
N 300 -420 550 -420 {lab=vdd}
N 550 -420 980 -420 {lab=vdd}
N 980 -420 990 -420 {lab=vdd}
N 990 -420 2180 -420 {lab=vdd}
N 2180 -420 2190 -420 {lab=vdd}
N 2190 -420 2550 -420 {lab=vdd}
N 2900 -420 2930 -420 {lab=vdd}
N 2930 -420 2940 -420 {lab=vdd}
N 3720 -420 3770 -420 {lab=vdd}
N 3770 -420 4170 -420 {lab=vdd}
N 4170 -420 4790 -420 {lab=vdd}
N 4790 -420 4800 -420 {lab=vdd}
N -300 320 -10 320 {lab=vss}
N -10 320 0 320 {lab=vss}
N 0 320 300 320 {lab=vss}
N 300 320 310 320 {lab=vss}
N 310 320 560 320 {lab=vss}
N 560 320 570 320 {lab=vss}
N 570 320 970 320 {lab=vss}
N 970 320 980 320 {lab=vss}
N 980 320 1380 320 {lab=vss}
N 1380 320 1390 320 {lab=vss}
N 1390 320 1770 320 {lab=vss}
N 1770 320 1780 320 {lab=vss}
N 1780 320 2180 320 {lab=vss}
N 2180 320 2190 320 {lab=vss}
N 2190 320 2540 320 {lab=vss}
N 2540 320 2550 320 {lab=vss}
N 2900 320 2940 320 {lab=vss}
N 2940 320 2950 320 {lab=vss}
N 3720 320 3770 320 {lab=vss}
N 3770 320 4170 320 {lab=vss}
N 4170 320 4510 320 {lab=vss}
N 4510 320 4790 320 {lab=vss}
N 4790 320 4800 320 {lab=vss}
N -300 0 0 0 {lab=ib}
N 0 0 0 40 {lab=ib}
N 0 40 0 70 {lab=ib}
N 0 40 60 40 {lab=ib}
N 60 40 60 100 {lab=ib}
N 40 100 60 100 {lab=ib}
N 60 100 260 100 {lab=ib}
N 0 100 -10 100 {lab=vss}
N -10 100 -10 320 {lab=vss}
N 0 130 0 180 {lab=nb1}
N 0 240 0 320 {lab=vss}
N 300 -420 300 -370 {lab=vdd}
N 300 -310 300 -270 {lab=pb3}
N 300 -240 290 -240 {lab=vdd}
N 290 -240 290 -420 {lab=vdd}
N 300 -210 300 -170 {lab=bp}
N 300 -170 300 70 {lab=bp}
N 340 -240 360 -240 {lab=bp}
N 360 -240 360 -170 {lab=bp}
N 300 -170 360 -170 {lab=bp}
N 940 -240 920 -240 {lab=bp}
N 300 100 310 100 {lab=vss}
N 310 100 310 320 {lab=vss}
N 300 130 300 180 {lab=nb2}
N 300 240 300 320 {lab=vss}
N 560 -160 980 -160 {lab=fa}
N 560 -160 560 -130 {lab=fa}
N 560 -100 550 -100 {lab=vdd}
N 550 -100 550 -420 {lab=vdd}
N 600 -100 620 -100 {lab=vcp}
N 560 -70 560 -30 {lab=cc}
N 560 -30 560 -10 {lab=cc}
N 460 -30 560 -30 {lab=cc}
N 560 50 560 90 {lab=nm4}
N 560 150 560 180 {lab=nm2}
N 560 240 560 320 {lab=vss}
N 520 20 500 20 {lab=nb}
N 500 20 500 120 {lab=nb}
N 500 120 520 120 {lab=nb}
N 560 20 570 20 {lab=vss}
N 570 20 570 120 {lab=vss}
N 560 120 570 120 {lab=vss}
N 570 120 570 320 {lab=vss}
N 980 -420 980 -370 {lab=vdd}
N 980 -310 980 -270 {lab=pf1}
N 980 -240 990 -240 {lab=vdd}
N 990 -240 990 -420 {lab=vdd}
N 980 -210 980 -160 {lab=fa}
N 980 -160 980 -90 {lab=fa}
N 1020 -60 1040 -60 {lab=y1}
N 980 -60 970 -60 {lab=vss}
N 970 -60 970 100 {lab=vss}
N 980 100 970 100 {lab=vss}
N 970 100 970 320 {lab=vss}
N 980 -30 980 0 {lab=s1}
N 980 0 980 70 {lab=s1}
N 980 0 1090 0 {lab=s1}
N 1150 0 1210 0 {lab=m12}
N 1270 0 1380 0 {lab=s2}
N 1020 100 1180 100 {lab=ib}
N 1180 100 1340 100 {lab=ib}
N 980 130 980 180 {lab=nt1}
N 980 240 980 320 {lab=vss}
N 1340 -60 1320 -60 {lab=y2}
N 1380 -90 1380 -160 {lab=fb}
N 1380 -30 1380 0 {lab=s2}
N 1380 0 1380 70 {lab=s2}
N 1380 -60 1390 -60 {lab=vss}
N 1390 -60 1390 100 {lab=vss}
N 1380 100 1390 100 {lab=vss}
N 1390 100 1390 320 {lab=vss}
N 1380 130 1380 180 {lab=nt2}
N 1380 240 1380 320 {lab=vss}
N 1380 -160 1560 -160 {lab=fb}
N 1560 -160 2180 -160 {lab=fb}
N 2180 -160 2540 -160 {lab=fb}
N 1820 -60 1840 -60 {lab=y3}
N 1780 -90 1780 -120 {lab=fa}
N 1780 -30 1780 0 {lab=s3}
N 1780 0 1780 70 {lab=s3}
N 1780 0 1890 0 {lab=s3}
N 1950 0 2010 0 {lab=m34}
N 2070 0 2180 0 {lab=s4}
N 1780 -60 1770 -60 {lab=vss}
N 1770 -60 1770 100 {lab=vss}
N 1780 100 1770 100 {lab=vss}
N 1770 100 1770 320 {lab=vss}
N 1820 100 1980 100 {lab=ib}
N 1980 100 2140 100 {lab=ib}
N 1780 130 1780 180 {lab=nt3}
N 1780 240 1780 320 {lab=vss}
N 2180 -420 2180 -370 {lab=vdd}
N 2180 -310 2180 -270 {lab=pf2}
N 2140 -240 2120 -240 {lab=bp}
N 2180 -240 2190 -240 {lab=vdd}
N 2190 -240 2190 -420 {lab=vdd}
N 2180 -210 2180 -160 {lab=fb}
N 2180 -160 2180 -90 {lab=fb}
N 2140 -60 2120 -60 {lab=xs}
N 2180 -30 2180 0 {lab=s4}
N 2180 0 2180 70 {lab=s4}
N 2180 -60 2190 -60 {lab=vss}
N 2190 -60 2190 100 {lab=vss}
N 2180 100 2190 100 {lab=vss}
N 2190 100 2190 320 {lab=vss}
N 2180 130 2180 180 {lab=nt4}
N 2180 240 2180 320 {lab=vss}
N 2540 -160 2540 -130 {lab=fb}
N 2500 -100 2480 -100 {lab=vcp}
N 2540 -100 2550 -100 {lab=vdd}
N 2550 -100 2550 -420 {lab=vdd}
N 2540 -70 2540 -40 {lab=nb}
N 2540 -40 2540 -10 {lab=nb}
N 2540 -40 2480 -40 {lab=nb}
N 2480 -40 2460 -40 {lab=nb}
N 2480 -40 2480 20 {lab=nb}
N 2480 20 2500 20 {lab=nb}
N 2480 20 2480 120 {lab=nb}
N 2480 120 2500 120 {lab=nb}
N 2540 20 2550 20 {lab=vss}
N 2550 20 2550 120 {lab=vss}
N 2540 120 2550 120 {lab=vss}
N 2550 120 2550 320 {lab=vss}
N 2540 50 2540 90 {lab=nm3}
N 2540 150 2540 180 {lab=nm1}
N 2540 240 2540 320 {lab=vss}
N 2940 -420 2940 -370 {lab=vdd}
N 2940 -310 2940 -270 {lab=pcb}
N 2940 -240 2930 -240 {lab=vdd}
N 2930 -240 2930 -420 {lab=vdd}
N 2980 -240 3000 -240 {lab=vcp}
N 3000 -240 3000 -170 {lab=vcp}
N 2940 -170 3000 -170 {lab=vcp}
N 2940 -210 2940 -170 {lab=vcp}
N 2940 -170 2940 70 {lab=vcp}
N 2900 100 2880 100 {lab=ib}
N 2940 100 2950 100 {lab=vss}
N 2950 100 2950 320 {lab=vss}
N 2940 130 2940 180 {lab=nb4}
N 2940 240 2940 320 {lab=vss}
N 3720 -240 3560 -240 {lab=cc}
N 3560 -240 3560 -180 {lab=cc}
N 3560 -120 3560 -40 {lab=x}
N 3560 -40 3620 -40 {lab=x}
N 3620 -40 3760 -40 {lab=x}
N 3560 -40 3500 -40 {lab=x}
N 3760 -270 3760 -320 {lab=px}
N 3760 -320 3720 -320 {lab=px}
N 3760 -240 3770 -240 {lab=vdd}
N 3770 -240 3770 -420 {lab=vdd}
N 3760 -210 3760 -130 {lab=xp}
N 3720 -100 3700 -100 {lab=vcpx}
N 3760 -100 3770 -100 {lab=vdd}
N 3770 -100 3770 -240 {lab=vdd}
N 3760 -70 3760 -40 {lab=x}
N 3760 -40 3760 30 {lab=x}
N 3720 60 3700 60 {lab=ibx}
N 3700 60 3700 160 {lab=ibx}
N 3700 160 3720 160 {lab=ibx}
N 3760 60 3770 60 {lab=vss}
N 3770 60 3770 160 {lab=vss}
N 3760 160 3770 160 {lab=vss}
N 3770 160 3770 320 {lab=vss}
N 3760 90 3760 130 {lab=xn}
N 3760 190 3760 240 {lab=nx}
N 3760 240 3720 240 {lab=nx}
N 4180 -270 4180 -320 {lab=pz}
N 4180 -320 4220 -320 {lab=pz}
N 4180 -240 4170 -240 {lab=vdd}
N 4170 -240 4170 -420 {lab=vdd}
N 4180 -210 4180 -130 {lab=zp}
N 4220 -240 4280 -240 {lab=za}
N 4280 -240 4320 -240 {lab=za}
N 4220 -100 4240 -100 {lab=vcpx}
N 4180 -100 4170 -100 {lab=vdd}
N 4170 -100 4170 -240 {lab=vdd}
N 4180 -70 4180 -40 {lab=z}
N 4180 -40 4180 30 {lab=z}
N 4180 -40 4280 -40 {lab=z}
N 4280 -40 4320 -40 {lab=z}
N 4180 60 4170 60 {lab=vss}
N 4170 60 4170 160 {lab=vss}
N 4180 160 4170 160 {lab=vss}
N 4170 160 4170 320 {lab=vss}
N 4180 90 4180 130 {lab=zn}
N 4180 190 4180 240 {lab=nz}
N 4180 240 4220 240 {lab=nz}
N 4220 60 4440 60 {lab=ibx}
N 4440 60 4460 60 {lab=ibx}
N 4220 160 4440 160 {lab=ibx}
N 4440 160 4460 160 {lab=ibx}
N 4440 0 4440 60 {lab=ibx}
N 4440 60 4440 160 {lab=ibx}
N 4440 0 4500 0 {lab=ibx}
N 4500 0 4500 30 {lab=ibx}
N 4500 0 4560 0 {lab=ibx}
N 4500 60 4510 60 {lab=vss}
N 4510 60 4510 160 {lab=vss}
N 4500 160 4510 160 {lab=vss}
N 4510 160 4510 320 {lab=vss}
N 4500 90 4500 130 {lab=nx1}
N 4500 190 4500 240 {lab=nr}
N 4500 240 4460 240 {lab=nr}
N 4800 -420 4800 -370 {lab=vdd}
N 4800 -310 4800 -270 {lab=pcp}
N 4800 -240 4790 -240 {lab=vdd}
N 4790 -240 4790 -420 {lab=vdd}
N 4840 -240 4860 -240 {lab=vcpx}
N 4860 -240 4860 -170 {lab=vcpx}
N 4800 -170 4860 -170 {lab=vcpx}
N 4800 -210 4800 -170 {lab=vcpx}
N 4800 -170 4800 70 {lab=vcpx}
N 4840 100 4860 100 {lab=ib}
N 4800 100 4790 100 {lab=vss}
N 4790 100 4790 320 {lab=vss}
N 4800 130 4800 180 {lab=ncs}
N 4800 240 4800 320 {lab=vss}
C {devices/iopin.sym} 1040 -60 0 0 {name=p1 lab=y1 sim_pinnumber=1}
C {devices/iopin.sym} 1320 -60 0 1 {name=p2 lab=y2 sim_pinnumber=2}
C {devices/iopin.sym} 1840 -60 0 0 {name=p3 lab=y3 sim_pinnumber=3}
C {devices/iopin.sym} 3500 -40 0 1 {name=p4 lab=x sim_pinnumber=4}
C {devices/iopin.sym} 2120 -60 0 1 {name=p5 lab=xs sim_pinnumber=5}
C {devices/iopin.sym} 4320 -40 0 0 {name=p6 lab=z sim_pinnumber=6}
C {devices/iopin.sym} 460 -30 0 1 {name=p7 lab=cc sim_pinnumber=7}
C {devices/iopin.sym} 4320 -240 0 0 {name=p8 lab=za sim_pinnumber=8}
C {devices/iopin.sym} 3720 -320 0 1 {name=p16 lab=px sim_pinnumber=9}
C {devices/iopin.sym} 4220 -320 0 0 {name=p17 lab=pz sim_pinnumber=10}
C {devices/iopin.sym} 3720 240 0 1 {name=p9 lab=nx sim_pinnumber=11}
C {devices/iopin.sym} 4220 240 0 0 {name=p10 lab=nz sim_pinnumber=12}
C {devices/iopin.sym} 4460 240 0 1 {name=p11 lab=nr sim_pinnumber=13}
C {devices/iopin.sym} -300 0 0 1 {name=p12 lab=ib sim_pinnumber=14}
C {devices/iopin.sym} 4560 0 0 0 {name=p13 lab=ibx sim_pinnumber=15}
C {devices/iopin.sym} -300 -420 0 1 {name=p14 lab=vdd sim_pinnumber=16}
C {devices/iopin.sym} -300 320 0 1 {name=p15 lab=vss sim_pinnumber=17}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 100 0 1 {name=MB1 w=16u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 210 0 0 {name=RB1 w=0.5u l=984.615u b=0 m=1 body=vss model=rppd spiceprefix=X value=500k}
C {devices/lab_wire.sym} 0 155 0 1 {name=l1 sig_type=std_logic lab=nb1}
C {sg13g2_pr/rppd.sym} 300 -340 0 0 {name=RB3 w=0.5u l=1181.54u b=0 m=1 body=vss model=rppd spiceprefix=X value=600k}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -240 0 1 {name=MB3 w=40u l=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 300 -282 0 1 {name=l2 sig_type=std_logic lab=pb3}
C {devices/lab_wire.sym} 300 -20 0 0 {name=l3 sig_type=std_logic lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 100 0 0 {name=MB2 w=16u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 300 155 0 0 {name=l4 sig_type=std_logic lab=nb2}
C {sg13g2_pr/rppd.sym} 300 210 0 1 {name=RB2 w=0.5u l=984.615u b=0 m=1 body=vss model=rppd spiceprefix=X value=500k}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -100 0 1 {name=MC1 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l59 sig_type=std_logic lab=vcp}
C {devices/lab_wire.sym} 770 -160 0 0 {name=l60 sig_type=std_logic lab=fa}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 20 0 0 {name=MN4 w=16u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 120 0 0 {name=MN2 w=2u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 560 210 0 1 {name=RN2 w=0.5u l=4923.075u b=0 m=1 body=vss model=rppd spiceprefix=X value=2.5meg}
C {devices/lab_pin.sym} 500 20 0 0 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} 560 70 0 0 {name=l6 sig_type=std_logic lab=nm4}
C {devices/lab_wire.sym} 560 165 0 0 {name=l7 sig_type=std_logic lab=nm2}
C {sg13g2_pr/rppd.sym} 980 -340 0 1 {name=RF1 w=0.5u l=590.77u b=0 m=1 body=vss model=rppd spiceprefix=X value=300k}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -240 0 0 {name=MF1 w=80u l=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 980 -282 0 0 {name=l9 sig_type=std_logic lab=pf1}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l61 sig_type=std_logic lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 1 {name=M1 w=48u l=3u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 0 3 0 {name=R12A w=0.5u l=4036.925u b=0 m=1 body=vss model=rppd spiceprefix=X value=2.05meg}
C {sg13g2_pr/rppd.sym} 1240 0 3 0 {name=R12B w=0.5u l=4036.925u b=0 m=1 body=vss model=rppd spiceprefix=X value=2.05meg}
C {devices/lab_wire.sym} 1190 0 0 0 {name=l12 sig_type=std_logic lab=m12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 1 {name=MT1 w=12.8u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 980 210 0 0 {name=RT1 w=0.5u l=1230.77u b=0 m=1 body=vss model=rppd spiceprefix=X value=625k}
C {devices/lab_wire.sym} 980 40 0 1 {name=l10 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 980 155 0 1 {name=l11 sig_type=std_logic lab=nt1}
C {devices/lab_wire.sym} 1180 100 0 0 {name=l13 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -60 0 0 {name=M2 w=48u l=3u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=MT2 w=12.8u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1380 210 0 1 {name=RT2 w=0.5u l=1230.77u b=0 m=1 body=vss model=rppd spiceprefix=X value=625k}
C {devices/lab_wire.sym} 1380 40 0 0 {name=l14 sig_type=std_logic lab=s2}
C {devices/lab_wire.sym} 1380 155 0 0 {name=l15 sig_type=std_logic lab=nt2}
C {devices/lab_wire.sym} 1900 -160 0 0 {name=l17 sig_type=std_logic lab=fb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -60 0 1 {name=M3 w=48u l=3u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -120 0 1 {name=l18 sig_type=std_logic lab=fa}
C {sg13g2_pr/rppd.sym} 1920 0 3 0 {name=R34A w=0.5u l=4036.925u b=0 m=1 body=vss model=rppd spiceprefix=X value=2.05meg}
C {sg13g2_pr/rppd.sym} 2040 0 3 0 {name=R34B w=0.5u l=4036.925u b=0 m=1 body=vss model=rppd spiceprefix=X value=2.05meg}
C {devices/lab_wire.sym} 1990 0 0 0 {name=l21 sig_type=std_logic lab=m34}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 1 {name=MT3 w=12.8u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1780 210 0 0 {name=RT3 w=0.5u l=1230.77u b=0 m=1 body=vss model=rppd spiceprefix=X value=625k}
C {devices/lab_wire.sym} 1780 40 0 1 {name=l19 sig_type=std_logic lab=s3}
C {devices/lab_wire.sym} 1780 155 0 1 {name=l20 sig_type=std_logic lab=nt3}
C {devices/lab_wire.sym} 1980 100 0 0 {name=l22 sig_type=std_logic lab=ib}
C {sg13g2_pr/rppd.sym} 2180 -340 0 1 {name=RF2 w=0.5u l=590.77u b=0 m=1 body=vss model=rppd spiceprefix=X value=300k}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -240 0 0 {name=MF2 w=80u l=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 2180 -282 0 0 {name=l23 sig_type=std_logic lab=pf2}
C {devices/lab_pin.sym} 2120 -240 0 0 {name=l24 sig_type=std_logic lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -60 0 0 {name=M4 w=48u l=3u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 100 0 0 {name=MT4 w=12.8u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2180 210 0 1 {name=RT4 w=0.5u l=1230.77u b=0 m=1 body=vss model=rppd spiceprefix=X value=625k}
C {devices/lab_wire.sym} 2180 40 0 0 {name=l25 sig_type=std_logic lab=s4}
C {devices/lab_wire.sym} 2180 155 0 0 {name=l26 sig_type=std_logic lab=nt4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -100 0 0 {name=MC2 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l27 sig_type=std_logic lab=vcp}
C {devices/lab_wire.sym} 2460 -40 0 0 {name=l28 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 20 0 0 {name=MN3 w=16u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 120 0 0 {name=MN1 w=2u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2540 210 0 1 {name=RN1 w=0.5u l=4923.075u b=0 m=1 body=vss model=rppd spiceprefix=X value=2.5meg}
C {devices/lab_wire.sym} 2540 70 0 0 {name=l30 sig_type=std_logic lab=nm3}
C {devices/lab_wire.sym} 2540 165 0 0 {name=l31 sig_type=std_logic lab=nm1}
C {sg13g2_pr/rppd.sym} 2940 -340 0 0 {name=RB5 w=0.5u l=3150.77u b=0 m=1 body=vss model=rppd spiceprefix=X value=1.6meg}
C {devices/lab_wire.sym} 2940 -282 0 1 {name=l32 sig_type=std_logic lab=pcb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -240 0 1 {name=MB5 w=2.2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 2940 -60 0 0 {name=l33 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 100 0 0 {name=MB4 w=16u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_wire.sym} 2940 155 0 0 {name=l35 sig_type=std_logic lab=nb4}
C {sg13g2_pr/rppd.sym} 2940 210 0 1 {name=RB4 w=0.5u l=984.615u b=0 m=1 body=vss model=rppd spiceprefix=X value=500k}
C {sg13g2_pr/cap_cmim.sym} 3560 -150 0 0 {name=CC w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 3560 -240 0 0 {name=l38 sig_type=std_logic lab=cc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -240 0 0 {name=MXP w=4u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -100 0 0 {name=MXPC w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 60 0 0 {name=MXNC w=80u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 160 0 0 {name=MXN w=4u l=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 3760 -170 0 0 {name=l40 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 3700 -100 0 0 {name=l41 sig_type=std_logic lab=vcpx}
C {devices/lab_pin.sym} 3700 60 0 0 {name=l42 sig_type=std_logic lab=ibx}
C {devices/lab_wire.sym} 3760 110 0 0 {name=l43 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -240 0 1 {name=MZP w=4u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -100 0 1 {name=MZPC w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 60 0 1 {name=MZNC w=80u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 160 0 1 {name=MZN w=4u l=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 4180 -170 0 1 {name=l44 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 4240 -100 0 1 {name=l45 sig_type=std_logic lab=vcpx}
C {devices/lab_wire.sym} 4180 110 0 1 {name=l48 sig_type=std_logic lab=zn}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 60 0 0 {name=MX1C w=80u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 160 0 0 {name=MX1 w=4u l=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 4500 110 0 0 {name=l49 sig_type=std_logic lab=nx1}
C {sg13g2_pr/rppd.sym} 4800 -340 0 0 {name=RCP w=0.5u l=4529.23u b=0 m=1 body=vss model=rppd spiceprefix=X value=2.3meg}
C {sg13g2_pr/sg13_lv_pmos.sym} 4820 -240 0 1 {name=MCP w=3.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 4800 -282 0 1 {name=l51 sig_type=std_logic lab=pcp}
C {devices/lab_wire.sym} 4800 -60 0 1 {name=l52 sig_type=std_logic lab=vcpx}
C {sg13g2_pr/sg13_lv_nmos.sym} 4820 100 0 1 {name=MCS w=16u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4860 100 0 1 {name=l53 sig_type=std_logic lab=ib}
C {devices/lab_wire.sym} 4800 155 0 1 {name=l54 sig_type=std_logic lab=ncs}
C {sg13g2_pr/rppd.sym} 4800 210 0 0 {name=RCS w=0.5u l=984.615u b=0 m=1 body=vss model=rppd spiceprefix=X value=500k}
C {devices/lab_pin.sym} 2900 -420 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 320 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 -420 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 320 0 0 {name=l58 sig_type=std_logic lab=vss}
