v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every section is 0.5 mohm:
l = (rhalf/2 - rends) weff / rsh = 984.34u
with rhalf = 1 mohm, rsh = 260 ohm, rends = 140 ohm
and weff = 0.512u, because the rppd model widens w
by 12 nm and adds 70 ohm at each end} -260 280 0 0 0.25 0.25 {}
T {2 mohm in all keeps the current
under 1 ua at 1.32 v and bcs} 140 -180 0 0 0.25 0.25 {}
T {same unit, so both halves match} 140 -80 0 0 0.25 0.25 {}
T {0.5 mohm at the tap,
under 1 mohm at wcs} 140 20 0 0 0.25 0.25 {}
T {same unit} 140 120 0 0 0.25 0.25 {}
T {estimated wire load,
route to the buffer inputs} -300 110 0 0 0.25 0.25 {}
N -200 -200 0 -200 {lab=top}
N 0 -200 0 -180 {lab=top}
N 0 -120 0 -80 {lab=u1}
N 0 -20 0 0 {lab=tap}
N 0 0 0 20 {lab=tap}
N -200 0 -100 0 {lab=tap}
N -100 0 0 0 {lab=tap}
N -100 60 -100 80 {lab=vss}
N 0 80 0 120 {lab=d1}
N 0 180 0 220 {lab=vss}
N -200 220 0 220 {lab=vss}
C {devices/iopin.sym} -200 -200 0 1 {name=p1 lab=top sim_pinnumber=1}
C {devices/opin.sym} -200 0 0 1 {name=p2 lab=tap sim_pinnumber=2}
C {devices/iopin.sym} -200 220 0 1 {name=p3 lab=vss sim_pinnumber=3}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=R1 w=0.5u l=984.34u b=0 m=1 body=vss model=rppd spiceprefix=X value=500k}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R2 w=0.5u l=984.34u b=0 m=1 body=vss model=rppd spiceprefix=X value=500k}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R3 w=0.5u l=984.34u b=0 m=1 body=vss model=rppd spiceprefix=X value=500k}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R4 w=0.5u l=984.34u b=0 m=1 body=vss model=rppd spiceprefix=X value=500k}
C {devices/lab_wire.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=u1}
C {devices/lab_wire.sym} 0 100 0 0 {name=l2 sig_type=std_logic lab=d1}
C {devices/capa.sym} -100 30 0 0 {name=CW1 value=5f m=1}
C {devices/lab_pin.sym} -100 80 0 0 {name=l3 sig_type=std_logic lab=vss}
