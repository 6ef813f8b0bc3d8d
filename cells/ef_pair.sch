v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ef_pair: drawn by scripts/draw_schematic.py from cells/ef_pair.net} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 0 0 1 {name=l1_1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l1_2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
T {0.5 mA follower} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -30 0 0 {name=l2_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 0 0 1 {name=l2_1 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 30 0 0 {name=l2_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 0 0 0 {name=l2_3 sig_type=std_logic lab=vss}
T {matches XQ1} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=5}
C {lab_pin.sym} 860 -30 0 0 {name=l3_0 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 820 0 0 1 {name=l3_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 30 0 0 {name=l3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l3_3 sig_type=std_logic lab=vss}
T {0.5 mA sink from five vbn units} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=5}
C {lab_pin.sym} 1280 -30 0 0 {name=l4_0 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1240 0 0 1 {name=l4_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 30 0 0 {name=l4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l4_3 sig_type=std_logic lab=vss}
T {matches XM1} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R1 model=rppd spiceprefix=X w=1u l=2.42u m=1 b=0 body=vss}
C {lab_pin.sym} 1680 -30 0 0 {name=l5_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1680 30 0 0 {name=l5_1 sig_type=std_logic lab=sinkp}
T {700 ohm, 0.35 V at 0.5 mA} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R2 model=rppd spiceprefix=X w=1u l=2.42u m=1 b=0 body=vss}
C {lab_pin.sym} 2100 -30 0 0 {name=l6_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2100 30 0 0 {name=l6_1 sig_type=std_logic lab=sinkn}
T {matches XR1} 2140 45 0 0 0.2 0.2 {}
