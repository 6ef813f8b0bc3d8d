v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch: drawn by scripts/draw_schematic.py from cells/cml_latch.net} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=dp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=dn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ckp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ckn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=qp}
C {iopin.sym} -200 200 0 0 {name=p6 lab=qn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vbn}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vcc}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1_0 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 0 0 1 {name=l1_1 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 30 0 0 {name=l1_2 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
T {1.0 mA peak, a third of the stripe limit} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -30 0 0 {name=l2_0 sig_type=std_logic lab=qp}
C {lab_pin.sym} 400 0 0 1 {name=l2_1 sig_type=std_logic lab=dn}
C {lab_pin.sym} 440 30 0 0 {name=l2_2 sig_type=std_logic lab=track}
C {lab_pin.sym} 440 0 0 0 {name=l2_3 sig_type=std_logic lab=vss}
T {matches XQ1} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -30 0 0 {name=l3_0 sig_type=std_logic lab=qn}
C {lab_pin.sym} 820 0 0 1 {name=l3_1 sig_type=std_logic lab=qp}
C {lab_pin.sym} 860 30 0 0 {name=l3_2 sig_type=std_logic lab=hold}
C {lab_pin.sym} 860 0 0 0 {name=l3_3 sig_type=std_logic lab=vss}
T {1.0 mA peak, a third of the stripe limit} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l4_0 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1240 0 0 1 {name=l4_1 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1280 30 0 0 {name=l4_2 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 0 0 0 {name=l4_3 sig_type=std_logic lab=vss}
T {matches XQ3} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l5_0 sig_type=std_logic lab=track}
C {lab_pin.sym} 1660 0 0 1 {name=l5_1 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1700 30 0 0 {name=l5_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1700 0 0 0 {name=l5_3 sig_type=std_logic lab=vss}
T {1.0 mA peak, a third of the stripe limit} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l6_0 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2080 0 0 1 {name=l6_1 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2120 30 0 0 {name=l6_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 0 0 0 {name=l6_3 sig_type=std_logic lab=vss}
T {matches XQ5} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=10}
C {lab_pin.sym} 20 230 0 0 {name=l7_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 260 0 1 {name=l7_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 290 0 0 {name=l7_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l7_3 sig_type=std_logic lab=vss}
T {1.0 mA tail from ten vbn units} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=R1 model=rppd spiceprefix=X w=1u l=0.8u m=1 b=0 body=vss}
C {lab_pin.sym} 420 230 0 0 {name=l8_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 290 0 0 {name=l8_1 sig_type=std_logic lab=qp}
T {277 ohm sets 0.27 V at 1 mA, 1 mA per um of width} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=R2 model=rppd spiceprefix=X w=1u l=0.8u m=1 b=0 body=vss}
C {lab_pin.sym} 840 230 0 0 {name=l9_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 290 0 0 {name=l9_1 sig_type=std_logic lab=qn}
T {matches XR1} 880 305 0 0 0.2 0.2 {}
