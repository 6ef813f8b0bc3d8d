v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column 3 carry hold, a replica of the pre-driver's levels holding its switch off} 40 -500 0 0 0.5 0.5 {}
C {opin.sym} 1000 -50 0 0 {name=p1 lab=outp}
C {lab_pin.sym} 980 -50 0 0 {name=l1 sig_type=std_logic lab=outp}
C {opin.sym} 1000 -150 0 0 {name=p2 lab=outn}
C {lab_pin.sym} 980 -150 0 0 {name=l2 sig_type=std_logic lab=outn}
C {ipin.sym} 60 200 0 0 {name=p3 lab=vbn}
C {lab_pin.sym} 80 200 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {iopin.sym} 60 -360 0 1 {name=p4 lab=vcc}
C {lab_pin.sym} 80 -360 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {iopin.sym} 60 320 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 80 320 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 -250 0 0 {name=R3 model=rppd spiceprefix=X m=1 b=0 body=vss w=1u l=5.28u}
C {lab_pin.sym} 400 -280 0 1 {name=l6 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 -220 0 1 {name=l7 sig_type=std_logic lab=outn}
T {1.44 kohm, the pre-driver's XR3 at an eighth
of its width and current, so outn sits at its high level} 440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R1 model=rppd spiceprefix=X m=1 b=0 body=vss w=1u l=2.62u}
C {lab_pin.sym} 400 -130 0 1 {name=l8 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 -70 0 1 {name=l9 sig_type=std_logic lab=outp}
T {752 ohm, XR1 at an eighth, the low level} 440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 50 0 0 {name=R4 model=rppd spiceprefix=X m=1 b=0 body=vss w=1u l=4u}
C {lab_pin.sym} 400 20 0 1 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 80 0 1 {name=l11 sig_type=std_logic lab=sink}
T {1.1 kohm drop keeps the sink's drain under 1.5 V} 440 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 200 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=4}
C {lab_pin.sym} 400 170 0 1 {name=l12 sig_type=std_logic lab=sink}
C {lab_pin.sym} 360 200 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 230 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 200 0 1 {name=l15 sig_type=std_logic lab=vss}
T {4 x 100 uA, an eighth of the pre-driver} 420 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=C1 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {lab_pin.sym} 700 -280 0 1 {name=l16 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 -220 0 1 {name=l17 sig_type=std_logic lab=outn}
T {0.6 pF each hold both levels
against the switch's coupling} 740 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 -250 0 0 {name=C2 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {lab_pin.sym} 850 -280 0 1 {name=l18 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 850 -220 0 1 {name=l19 sig_type=std_logic lab=outp}
