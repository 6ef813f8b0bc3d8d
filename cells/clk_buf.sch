v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 100 0 0 {name=p1 lab=ap}
C {ipin.sym} 100 140 0 0 {name=p2 lab=an}
C {opin.sym} 1500 40 0 0 {name=p3 lab=yp}
C {opin.sym} 1500 60 0 0 {name=p4 lab=yn}
C {ipin.sym} 100 250 0 0 {name=p5 lab=vbn}
C {iopin.sym} 100 -220 0 1 {name=p6 lab=vcc}
C {iopin.sym} 100 360 0 1 {name=p7 lab=vss}
T {Clock buffer with followers, L2 in and L2 out} 40 -360 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 300 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 600 100 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
N 320 100 360 100 {}
C {lab_pin.sym} 360 100 0 1 {name=l1 sig_type=std_logic lab=vss}
N 580 100 540 100 {}
C {lab_pin.sym} 540 100 0 0 {name=l2 sig_type=std_logic lab=vss}
T {pair, 2 mA peak, two stripes
to keep the tail drain up} 50 108 0 0 0.2 0.2 {}
T {matches XQ1} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 600 0 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
N 320 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l3 sig_type=std_logic lab=vss}
N 580 0 540 0 {}
C {lab_pin.sym} 540 0 0 0 {name=l4 sig_type=std_logic lab=vss}
N 280 0 250 0 {}
C {lab_pin.sym} 250 0 0 0 {name=l5 sig_type=std_logic lab=vcc}
N 620 0 650 0 {}
C {lab_pin.sym} 650 0 0 1 {name=l6 sig_type=std_logic lab=vcc}
T {cascodes: an L2 input leaves the pair emitters
two Vbe below VCC, so a pair device with its
collector on the load would see 1.8 V at slow_cold.
Q3 carries the 2 mA of XQ1, base on vcc} -260 -60 0 0 0.2 0.2 {}
T {matches XQ3} 640 -40 0 0 0.2 0.2 {}
N 320 70 320 30 {}
N 580 70 580 30 {}
C {lab_wire.sym} 320 50 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_wire.sym} 580 50 0 0 {name=l8 sig_type=std_logic lab=ep}
N 320 130 320 180 {}
N 320 180 580 180 {}
N 580 180 580 130 {}
C {lab_wire.sym} 370 180 0 0 {name=l9 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 250 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=20}
T {2 mA tail from
twenty vbn units} 300 275 0 0 0.2 0.2 {}
N 450 180 450 220 {}
N 450 250 510 250 {}
C {lab_pin.sym} 510 250 0 1 {name=l10 sig_type=std_logic lab=vss}
N 100 250 410 250 {}
N 100 360 1220 360 {}
N 450 280 450 360 {}
C {sg13g2_pr/rppd.sym} 320 -150 0 0 {name=R2 model=rppd spiceprefix=X w=2u l=0.8u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 580 -150 0 0 {name=R1 model=rppd spiceprefix=X w=2u l=0.8u m=1 b=0 body=vss}
T {matches XR1} 70 -142 0 0 0.2 0.2 {}
T {R1: 139 ohm sets 0.27 V at 2 mA, 1 mA per um of width} 600 -250 0 0 0.2 0.2 {}
N 320 -120 320 -30 {}
N 580 -120 580 -30 {}
N 100 -220 1220 -220 {}
N 320 -180 320 -220 {}
N 580 -180 580 -220 {}
C {sg13g2_pr/npn13G2.sym} 1000 -100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1200 -50 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
N 1020 -100 1060 -100 {}
C {lab_pin.sym} 1060 -100 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1220 -50 1260 -50 {}
C {lab_pin.sym} 1260 -50 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 mA, two stripes to keep
Vbe and the L2 level up} 1040 -170 0 0 0.2 0.2 {}
T {matches XQ5} 1260 -100 0 0 0.2 0.2 {}
N 1020 -130 1020 -220 {}
N 1220 -80 1220 -220 {}
N 580 -100 980 -100 {}
N 320 -50 1180 -50 {}
C {lab_wire.sym} 700 -100 0 0 {name=l13 sig_type=std_logic lab=cp}
C {lab_wire.sym} 700 -50 0 0 {name=l14 sig_type=std_logic lab=cn}
C {sg13g2_pr/rppd.sym} 1020 130 0 0 {name=R5 model=rppd spiceprefix=X w=4u l=2.42u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 1220 130 0 0 {name=R6 model=rppd spiceprefix=X w=4u l=2.42u m=1 b=0 body=vss}
T {175 ohm keeps the sink drain under
the 1.6 V drain-bulk limit} 1040 150 0 0 0.2 0.2 {}
T {matches XR5} 1240 150 0 0 0.2 0.2 {}
N 1020 -70 1020 100 {}
N 1220 -20 1220 100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 250 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=20}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=20}
T {2 mA sink for up to
14 latch clock inputs} 1100 215 0 0 0.2 0.2 {}
T {matches XM2} 1300 215 0 0 0.2 0.2 {}
N 1020 250 1080 250 {}
C {lab_pin.sym} 1080 250 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1220 250 1280 250 {}
C {lab_pin.sym} 1280 250 0 1 {name=l16 sig_type=std_logic lab=vss}
N 1020 160 1020 220 {}
N 1220 160 1220 220 {}
C {lab_wire.sym} 1020 200 0 0 {name=l17 sig_type=std_logic lab=sinkp}
C {lab_wire.sym} 1220 200 0 0 {name=l18 sig_type=std_logic lab=sinkn}
N 200 250 200 310 {}
N 200 310 960 310 {}
N 960 310 960 250 {}
N 960 250 980 250 {}
N 960 310 1160 310 {}
N 1160 310 1160 250 {}
N 1160 250 1180 250 {}
N 1020 280 1020 360 {}
N 1220 280 1220 360 {}
N 100 100 280 100 {}
N 100 140 660 140 {}
N 660 140 660 100 {}
N 660 100 620 100 {}
N 1020 40 1500 40 {}
N 1220 60 1500 60 {}
