v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 100 0 0 {name=p1 lab=ckp}
C {ipin.sym} 100 140 0 0 {name=p2 lab=ckn}
C {opin.sym} 1500 80 0 0 {name=p3 lab=yp}
C {opin.sym} 1500 100 0 0 {name=p4 lab=yn}
C {ipin.sym} 100 300 0 0 {name=p5 lab=vbn}
C {iopin.sym} 100 -220 0 1 {name=p6 lab=vcc}
C {iopin.sym} 100 380 0 1 {name=p7 lab=vss}
T {Clock receiver with on-chip termination, L2 out} 40 -360 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 300 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 600 100 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
N 320 100 360 100 {}
C {lab_pin.sym} 360 100 0 1 {name=l1 sig_type=std_logic lab=vss}
N 580 100 540 100 {}
C {lab_pin.sym} 540 100 0 0 {name=l2 sig_type=std_logic lab=vss}
T {input pair, 2 mA peak,
two stripes} 50 108 0 0 0.2 0.2 {}
T {matches XQ1} 640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 30 2 0 {name=R1 model=rsil spiceprefix=X w=6u l=41.6u m=1 b=0 body=vss}
C {sg13g2_pr/rsil.sym} 160 30 2 0 {name=R2 model=rsil spiceprefix=X w=6u l=41.6u m=1 b=0 body=vss}
T {termination: 50 ohm, 6 mA at the
low pin level, 1 mA per um of width
R2 matches XR1} -260 -30 0 0 0.2 0.2 {}
N 200 0 200 -220 {}
N 160 0 160 -220 {}
N 200 60 200 100 {}
N 160 60 160 140 {}
N 320 130 320 180 {}
N 320 180 580 180 {}
N 580 180 580 130 {}
C {lab_wire.sym} 370 180 0 0 {name=l3 sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 450 220 0 0 {name=R5 model=rppd spiceprefix=X w=4u l=2.42u m=1 b=0 body=vss}
N 450 180 450 190 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 300 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=20}
T {175 ohm keeps the tail drain
under the 1.6 V drain-bulk limit} 200 215 0 0 0.2 0.2 {}
T {2 mA tail from twenty vbn units} 520 310 0 0 0.2 0.2 {}
N 450 250 450 270 {}
C {lab_wire.sym} 450 260 0 0 {name=l4 sig_type=std_logic lab=foot}
N 450 300 510 300 {}
C {lab_pin.sym} 510 300 0 1 {name=l5 sig_type=std_logic lab=vss}
N 100 300 410 300 {}
N 100 380 1220 380 {}
N 450 330 450 380 {}
C {sg13g2_pr/rppd.sym} 320 -100 0 0 {name=R4 model=rppd spiceprefix=X w=2u l=0.75u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 580 -100 0 0 {name=R3 model=rppd spiceprefix=X w=2u l=0.75u m=1 b=0 body=vss}
T {matches XR3} 330 -200 0 0 0.2 0.2 {}
T {R3: 132 ohm, 5% under clk_buf because the tail
at its high drain carries 5% more} 600 -260 0 0 0.2 0.2 {}
N 320 -70 320 70 {}
N 580 -70 580 70 {}
N 100 -220 1220 -220 {}
N 320 -130 320 -220 {}
N 580 -130 580 -220 {}
C {sg13g2_pr/npn13G2.sym} 1000 -20 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1200 20 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
N 1020 -20 1060 -20 {}
C {lab_pin.sym} 1060 -20 0 1 {name=l6 sig_type=std_logic lab=vss}
N 1220 20 1260 20 {}
C {lab_pin.sym} 1260 20 0 1 {name=l7 sig_type=std_logic lab=vss}
T {2 mA, two stripes to keep
Vbe and the L2 level up} 1040 -110 0 0 0.2 0.2 {}
T {matches XQ3} 1260 -40 0 0 0.2 0.2 {}
N 1020 -50 1020 -220 {}
N 1220 -10 1220 -220 {}
N 580 -20 980 -20 {}
N 320 20 1180 20 {}
C {lab_wire.sym} 700 -20 0 0 {name=l8 sig_type=std_logic lab=cp}
C {lab_wire.sym} 700 20 0 0 {name=l9 sig_type=std_logic lab=cn}
C {sg13g2_pr/rppd.sym} 1020 150 0 0 {name=R6 model=rppd spiceprefix=X w=4u l=2.42u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 1220 150 0 0 {name=R7 model=rppd spiceprefix=X w=4u l=2.42u m=1 b=0 body=vss}
T {175 ohm keeps the sink drain under
the 1.6 V drain-bulk limit} 1040 170 0 0 0.2 0.2 {}
T {matches XR6} 1240 120 0 0 0.2 0.2 {}
N 1020 10 1020 120 {}
N 1220 50 1220 120 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 270 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=20}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 270 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=20}
T {2 mA sink for the root
buffer and its wire} 820 320 0 0 0.2 0.2 {}
T {matches XM2} 1300 300 0 0 0.2 0.2 {}
N 1020 270 1080 270 {}
C {lab_pin.sym} 1080 270 0 1 {name=l10 sig_type=std_logic lab=vss}
N 1220 270 1280 270 {}
C {lab_pin.sym} 1280 270 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1020 180 1020 240 {}
N 1220 180 1220 240 {}
C {lab_wire.sym} 1020 220 0 0 {name=l12 sig_type=std_logic lab=sinkp}
C {lab_wire.sym} 1220 220 0 0 {name=l13 sig_type=std_logic lab=sinkn}
N 200 300 200 340 {}
N 200 340 960 340 {}
N 960 340 960 270 {}
N 960 270 980 270 {}
N 960 340 1160 340 {}
N 1160 340 1160 270 {}
N 1160 270 1180 270 {}
N 1020 300 1020 380 {}
N 1220 300 1220 380 {}
N 1020 80 1500 80 {}
N 1220 100 1500 100 {}
N 100 100 280 100 {}
N 100 140 660 140 {}
N 660 140 660 100 {}
N 660 100 620 100 {}
