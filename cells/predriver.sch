v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predriver: drawn by scripts/draw_schematic.py from cells/predriver.net} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 1 {name=l1_1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l1_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
T {3.2 mA, two stripes under the 3 mA stripe limit} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 440 -30 0 0 {name=l2_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 0 0 1 {name=l2_1 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 30 0 0 {name=l2_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l2_3 sig_type=std_logic lab=vss}
T {matches XQ1} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1 model=rppd spiceprefix=X w=8u l=2.62u m=1 b=0 body=vss}
C {lab_pin.sym} 840 -30 0 0 {name=l3_0 sig_type=std_logic lab=common}
C {lab_pin.sym} 840 30 0 0 {name=l3_1 sig_type=std_logic lab=outn}
T {94 ohm, 0.3 V swing at 3.2 mA, a passive rise fast enough to match the fall} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R2 model=rppd spiceprefix=X w=8u l=2.62u m=1 b=0 body=vss}
C {lab_pin.sym} 1260 -30 0 0 {name=l4_0 sig_type=std_logic lab=common}
C {lab_pin.sym} 1260 30 0 0 {name=l4_1 sig_type=std_logic lab=outp}
T {matches XR1} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R3 model=rppd spiceprefix=X w=8u l=5.28u m=1 b=0 body=vss}
C {lab_pin.sym} 1680 -30 0 0 {name=l5_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1680 30 0 0 {name=l5_1 sig_type=std_logic lab=common}
T {180 ohm, high level 0.56 V down at tt, 0.60 V at the slow corners for the 1.5 V switch Vce} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=32}
C {lab_pin.sym} 2120 -30 0 0 {name=l6_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 0 0 1 {name=l6_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 30 0 0 {name=l6_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l6_3 sig_type=std_logic lab=vss}
T {32 x 100 uA tail units} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1 model=cap_cmim spiceprefix=X w=35u l=35u m=1}
C {lab_pin.sym} 0 230 0 0 {name=l7_0 sig_type=std_logic lab=common}
C {lab_pin.sym} 0 290 0 0 {name=l7_1 sig_type=std_logic lab=vcc}
T {1.8 pF, 0.3 ns with XR3, holds the switch-base common mode against the tail current ripple} 40 305 0 0 0.2 0.2 {}
