v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 0 0 0 {name=p1 lab=ap}
C {ipin.sym} 100 40 0 0 {name=p2 lab=an}
C {ipin.sym} 100 120 0 0 {name=p3 lab=bp}
C {ipin.sym} 100 150 0 0 {name=p4 lab=bn}
C {ipin.sym} 100 220 0 0 {name=p5 lab=sp}
C {ipin.sym} 100 260 0 0 {name=p6 lab=sn}
C {opin.sym} 1500 -100 0 0 {name=p7 lab=yp}
C {opin.sym} 1500 -70 0 0 {name=p8 lab=yn}
C {ipin.sym} 100 380 0 0 {name=p9 lab=vbn}
C {iopin.sym} 100 -240 0 1 {name=p10 lab=vcc}
C {iopin.sym} 100 460 0 1 {name=p11 lab=vss}
T {CML 2:1 mux, y = s ? a : b} 40 -380 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
N 320 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N 580 0 540 0 {}
C {lab_pin.sym} 540 0 0 0 {name=l2 sig_type=std_logic lab=vss}
N 1020 0 1060 0 {}
C {lab_pin.sym} 1060 0 0 1 {name=l3 sig_type=std_logic lab=vss}
N 1280 0 1240 0 {}
C {lab_pin.sym} 1240 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {0.8 mA peak, under the
3 mA stripe limit} 50 8 0 0 0.2 0.2 {}
T {matches XQ1} 640 -40 0 0 0.2 0.2 {}
T {matches XQ1} 780 -40 0 0 0.2 0.2 {}
T {matches XQ1} 1340 -40 0 0 0.2 0.2 {}
N 320 30 320 80 {}
N 320 80 580 80 {}
N 580 80 580 30 {}
C {lab_wire.sym} 370 80 0 0 {name=l5 sig_type=std_logic lab=upper_a}
N 1020 30 1020 80 {}
N 1020 80 1280 80 {}
N 1280 80 1280 30 {}
C {lab_wire.sym} 1070 80 0 0 {name=l6 sig_type=std_logic lab=upper_b}
C {sg13g2_pr/npn13G2.sym} 430 220 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1170 220 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
N 450 220 490 220 {}
C {lab_pin.sym} 490 220 0 1 {name=l7 sig_type=std_logic lab=vss}
N 1150 220 1110 220 {}
C {lab_pin.sym} 1110 220 0 0 {name=l8 sig_type=std_logic lab=vss}
T {0.8 mA peak, under the
3 mA stripe limit} 180 228 0 0 0.2 0.2 {}
T {matches XQ5} 1210 180 0 0 0.2 0.2 {}
N 450 80 450 190 {}
N 1150 80 1150 190 {}
N 450 250 450 300 {}
N 450 300 1150 300 {}
N 1150 300 1150 250 {}
C {lab_wire.sym} 550 300 0 0 {name=l9 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 380 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=8}
T {0.8 mA tail, one latch input to drive} 820 335 0 0 0.2 0.2 {}
N 800 300 800 350 {}
N 800 380 860 380 {}
C {lab_pin.sym} 860 380 0 1 {name=l10 sig_type=std_logic lab=vss}
N 100 380 760 380 {}
N 100 460 800 460 {}
N 800 460 800 410 {}
C {sg13g2_pr/rppd.sym} 320 -160 0 0 {name=R2 model=rppd spiceprefix=X w=0.8u l=0.8u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 580 -160 0 0 {name=R1 model=rppd spiceprefix=X w=0.8u l=0.8u m=1 b=0 body=vss}
T {matches XR1} 70 -152 0 0 0.2 0.2 {}
T {R1: 345 ohm sets 0.27 V at 0.8 mA,
1 mA per um of width} 820 -200 0 0 0.2 0.2 {}
N 100 -240 580 -240 {}
N 580 -240 580 -190 {}
N 320 -190 320 -240 {}
N 320 -130 320 -30 {}
N 580 -130 580 -30 {}
N 580 -100 1500 -100 {}
N 320 -70 1500 -70 {}
N 1020 -30 1020 -70 {}
N 1280 -30 1280 -100 {}
N 100 0 280 0 {}
N 100 40 660 40 {}
N 660 40 660 0 {}
N 660 0 620 0 {}
N 100 120 940 120 {}
N 940 120 940 0 {}
N 940 0 980 0 {}
N 100 150 1360 150 {}
N 1360 150 1360 0 {}
N 1360 0 1320 0 {}
N 100 220 410 220 {}
N 100 260 1230 260 {}
N 1230 260 1230 220 {}
N 1230 220 1190 220 {}
