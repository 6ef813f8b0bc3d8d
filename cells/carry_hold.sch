v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 1000 -50 0 0 {name=p1 lab=outp}
C {opin.sym} 1000 -150 0 0 {name=p2 lab=outn}
C {ipin.sym} 60 200 0 0 {name=p3 lab=vbn}
C {iopin.sym} 60 -360 0 1 {name=p4 lab=vcc}
C {iopin.sym} 60 320 0 1 {name=p5 lab=vss}
T {Column 3 carry hold, a replica of the pre-driver's levels holding its switch off} 40 -500 0 0 0.5 0.5 {}
N 60 -360 500 -360 {}
N 60 320 500 320 {}
C {sg13g2_pr/rppd.sym} 500 -250 0 0 {name=R3 model=rppd spiceprefix=X m=1 b=0 body=vss w=1u l=5.28u}
N 500 -360 500 -280 {}
T {1.44 kohm, the pre-driver's XR3 at an eighth
of its width and current, so outn sits at its high level} 640 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R1 model=rppd spiceprefix=X m=1 b=0 body=vss w=1u l=2.62u}
N 500 -220 500 -130 {}
N 500 -150 1000 -150 {}
T {752 ohm, XR1 at an eighth, the low level} 640 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 50 0 0 {name=R4 model=rppd spiceprefix=X m=1 b=0 body=vss w=1u l=4u}
N 500 -70 500 20 {}
N 500 -50 1000 -50 {}
T {1.1 kohm drop keeps the sink's drain under 1.5 V} 640 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=4}
N 500 80 500 170 {}
C {lab_wire.sym} 500 125 0 0 {name=l1 sig_type=std_logic lab=sink}
N 500 200 540 200 {}
C {lab_pin.sym} 540 200 0 1 {name=l2 sig_type=std_logic lab=vss}
N 60 200 460 200 {}
N 500 230 500 320 {}
T {4 x 100 uA, an eighth of the pre-driver} 620 185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=C2 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
N 200 -360 200 -280 {}
N 200 -220 200 -50 {}
N 200 -50 500 -50 {}
C {sg13g2_pr/cap_cmim.sym} 330 -250 0 0 {name=C1 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
N 330 -360 330 -280 {}
N 330 -220 330 -150 {}
N 330 -150 500 -150 {}
T {0.6 pF each, XC1 on outn and
XC2 on outp, hold both levels
against the switch's coupling} 160 -440 0 0 0.2 0.2 {}
