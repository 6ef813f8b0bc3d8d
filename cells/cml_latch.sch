v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 0 0 0 {name=p1 lab=dp}
C {ipin.sym} 100 50 0 0 {name=p2 lab=dn}
C {ipin.sym} 100 200 0 0 {name=p3 lab=ckp}
C {ipin.sym} 100 250 0 0 {name=p4 lab=ckn}
C {opin.sym} 1500 -100 0 0 {name=p5 lab=qp}
C {opin.sym} 1500 -70 0 0 {name=p6 lab=qn}
C {ipin.sym} 100 360 0 0 {name=p7 lab=vbn}
C {iopin.sym} 100 -240 0 1 {name=p8 lab=vcc}
C {iopin.sym} 100 440 0 1 {name=p9 lab=vss}
T {CML latch, transparent while ckp is above ckn} 40 -380 0 0 0.5 0.5 {}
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
T {track pair, 1.0 mA peak,
a third of the stripe limit} 50 8 0 0 0.2 0.2 {}
T {matches XQ1} 640 -40 0 0 0.2 0.2 {}
T {hold pair, 1.0 mA peak,
a third of the stripe limit} 780 30 0 0 0.2 0.2 {}
T {matches XQ3} 1340 -40 0 0 0.2 0.2 {}
N 320 30 320 80 {}
N 320 80 580 80 {}
N 580 80 580 30 {}
C {lab_wire.sym} 370 80 0 0 {name=l5 sig_type=std_logic lab=track}
N 1020 30 1020 80 {}
N 1020 80 1280 80 {}
N 1280 80 1280 30 {}
C {lab_wire.sym} 1070 80 0 0 {name=l6 sig_type=std_logic lab=hold}
C {sg13g2_pr/npn13G2.sym} 430 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1170 200 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
N 450 200 490 200 {}
C {lab_pin.sym} 490 200 0 1 {name=l7 sig_type=std_logic lab=vss}
N 1150 200 1110 200 {}
C {lab_pin.sym} 1110 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {clock pair, 1.0 mA peak,
a third of the stripe limit} 180 208 0 0 0.2 0.2 {}
T {matches XQ5} 1210 160 0 0 0.2 0.2 {}
N 450 80 450 170 {}
N 1150 80 1150 170 {}
N 450 230 450 280 {}
N 450 280 1150 280 {}
N 1150 280 1150 230 {}
C {lab_wire.sym} 550 280 0 0 {name=l9 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 360 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=10}
T {1.0 mA tail from ten vbn units} 820 315 0 0 0.2 0.2 {}
N 800 270 800 280 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R3 model=rppd spiceprefix=X w=2u l=1.3u m=1 b=0 body=vss}
T {205 ohm keeps the tail's drain capacitance
off the clock pair, whose common emitter
follows the clock crossings (design notes,
clock ripple)} 830 240 0 0 0.2 0.2 {}
N 800 360 860 360 {}
C {lab_pin.sym} 860 360 0 1 {name=l10 sig_type=std_logic lab=vss}
N 100 360 760 360 {}
N 100 440 800 440 {}
N 800 440 800 390 {}
C {sg13g2_pr/rppd.sym} 320 -160 0 0 {name=R2 model=rppd spiceprefix=X w=1u l=0.8u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 580 -160 0 0 {name=R1 model=rppd spiceprefix=X w=1u l=0.8u m=1 b=0 body=vss}
T {matches XR1} 70 -152 0 0 0.2 0.2 {}
T {R1: 277 ohm sets 0.27 V at 1 mA,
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
N 980 0 960 0 {}
N 960 0 960 -100 {}
N 1320 0 1340 0 {}
N 1340 0 1340 -70 {}
N 100 0 280 0 {}
N 100 50 660 50 {}
N 660 50 660 0 {}
N 660 0 620 0 {}
N 100 200 410 200 {}
N 100 250 1230 250 {}
N 1230 250 1230 200 {}
N 1230 200 1190 200 {}
