v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_rx: drawn by scripts/draw_schematic.py from cells/clk_rx.net} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ckp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ckn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=yp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=yn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 model=rsil spiceprefix=X w=6u l=41.6u m=1 b=0 body=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l1_0 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 0 30 0 0 {name=l1_1 sig_type=std_logic lab=vcc}
T {50 ohm, 6 mA at the low pin level, 1 mA per um of width} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 420 0 0 0 {name=R2 model=rsil spiceprefix=X w=6u l=41.6u m=1 b=0 body=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l2_0 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 420 30 0 0 {name=l2_1 sig_type=std_logic lab=vcc}
T {matches XR1} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 860 -30 0 0 {name=l3_0 sig_type=std_logic lab=cn}
C {lab_pin.sym} 820 0 0 1 {name=l3_1 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 860 30 0 0 {name=l3_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 0 0 {name=l3_3 sig_type=std_logic lab=vss}
T {2 mA peak, two stripes} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1280 -30 0 0 {name=l4_0 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1240 0 0 1 {name=l4_1 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1280 30 0 0 {name=l4_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 0 0 0 {name=l4_3 sig_type=std_logic lab=vss}
T {matches XQ1} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=20}
C {lab_pin.sym} 1700 -30 0 0 {name=l5_0 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1660 0 0 1 {name=l5_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 30 0 0 {name=l5_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l5_3 sig_type=std_logic lab=vss}
T {2 mA tail from twenty vbn units} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R5 model=rppd spiceprefix=X w=4u l=2.42u m=1 b=0 body=vss}
C {lab_pin.sym} 2100 -30 0 0 {name=l6_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2100 30 0 0 {name=l6_1 sig_type=std_logic lab=foot}
T {175 ohm keeps the tail drain under the 1.6 V drain-bulk limit} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R3 model=rppd spiceprefix=X w=2u l=0.75u m=1 b=0 body=vss}
C {lab_pin.sym} 0 230 0 0 {name=l7_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 290 0 0 {name=l7_1 sig_type=std_logic lab=cp}
T {132 ohm, 5% under clk_buf because the tail at its high drain carries 5% more} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=R4 model=rppd spiceprefix=X w=2u l=0.75u m=1 b=0 body=vss}
C {lab_pin.sym} 420 230 0 0 {name=l8_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 290 0 0 {name=l8_1 sig_type=std_logic lab=cn}
T {matches XR3} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 860 230 0 0 {name=l9_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 260 0 1 {name=l9_1 sig_type=std_logic lab=cp}
C {lab_pin.sym} 860 290 0 0 {name=l9_2 sig_type=std_logic lab=yp}
C {lab_pin.sym} 860 260 0 0 {name=l9_3 sig_type=std_logic lab=vss}
T {2 mA, two stripes to keep Vbe and the L2 level up} 880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1280 230 0 0 {name=l10_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1240 260 0 1 {name=l10_1 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1280 290 0 0 {name=l10_2 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1280 260 0 0 {name=l10_3 sig_type=std_logic lab=vss}
T {matches XQ3} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=20}
C {lab_pin.sym} 1700 230 0 0 {name=l11_0 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1660 260 0 1 {name=l11_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 290 0 0 {name=l11_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l11_3 sig_type=std_logic lab=vss}
T {2 mA sink for the root buffer and its wire} 1720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=20}
C {lab_pin.sym} 2120 230 0 0 {name=l12_0 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 2080 260 0 1 {name=l12_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 290 0 0 {name=l12_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l12_3 sig_type=std_logic lab=vss}
T {matches XM2} 2140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R6 model=rppd spiceprefix=X w=4u l=2.42u m=1 b=0 body=vss}
C {lab_pin.sym} 0 490 0 0 {name=l13_0 sig_type=std_logic lab=yp}
C {lab_pin.sym} 0 550 0 0 {name=l13_1 sig_type=std_logic lab=sinkp}
T {175 ohm keeps the sink drain under the 1.6 V drain-bulk limit} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 520 0 0 {name=R7 model=rppd spiceprefix=X w=4u l=2.42u m=1 b=0 body=vss}
C {lab_pin.sym} 420 490 0 0 {name=l14_0 sig_type=std_logic lab=yn}
C {lab_pin.sym} 420 550 0 0 {name=l14_1 sig_type=std_logic lab=sinkn}
T {matches XR6} 460 565 0 0 0.2 0.2 {}
