v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 100 -60 0 0 {name=p2 lab=inn}
C {opin.sym} 1000 60 0 0 {name=p3 lab=outp}
C {opin.sym} 1000 80 0 0 {name=p4 lab=outn}
C {ipin.sym} 100 250 0 0 {name=p5 lab=vbn}
C {iopin.sym} 100 -120 0 1 {name=p6 lab=vcc}
C {iopin.sym} 100 360 0 1 {name=p7 lab=vss}
T {Emitter follower pair, L1 in and L2 out} 40 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 320 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N 720 0 760 0 {}
C {lab_pin.sym} 760 0 0 1 {name=l2 sig_type=std_logic lab=vss}
T {0.5 mA follower} 50 8 0 0 0.2 0.2 {}
T {matches XQ1} 740 -50 0 0 0.2 0.2 {}
N 100 -120 720 -120 {}
N 720 -120 720 -30 {}
N 320 -30 320 -120 {}
C {sg13g2_pr/rppd.sym} 320 130 0 0 {name=R1 model=rppd spiceprefix=X w=1u l=2.42u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 720 130 0 0 {name=R2 model=rppd spiceprefix=X w=1u l=2.42u m=1 b=0 body=vss}
T {700 ohm, 0.35 V at 0.5 mA keeps
the sink drain under the 1.6 V
drain-bulk limit at fast_cold} 80 110 0 0 0.2 0.2 {}
T {matches XR1} 560 110 0 0 0.2 0.2 {}
N 320 30 320 100 {}
N 720 30 720 100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=5}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=5}
T {0.5 mA sink from
five vbn units} 80 200 0 0 0.2 0.2 {}
T {matches XM1} 560 200 0 0 0.2 0.2 {}
N 320 250 380 250 {}
C {lab_pin.sym} 380 250 0 1 {name=l3 sig_type=std_logic lab=vss}
N 720 250 780 250 {}
C {lab_pin.sym} 780 250 0 1 {name=l4 sig_type=std_logic lab=vss}
N 320 160 320 220 {}
N 720 160 720 220 {}
C {lab_wire.sym} 320 200 0 0 {name=l5 sig_type=std_logic lab=sinkp}
C {lab_wire.sym} 720 200 0 0 {name=l6 sig_type=std_logic lab=sinkn}
N 100 250 280 250 {}
N 200 250 200 310 {}
N 200 310 620 310 {}
N 620 310 620 250 {}
N 620 250 680 250 {}
N 100 360 720 360 {}
N 720 360 720 280 {}
N 320 280 320 360 {}
N 100 0 280 0 {}
N 100 -60 620 -60 {}
N 620 -60 620 0 {}
N 620 0 680 0 {}
N 320 60 1000 60 {}
N 720 80 1000 80 {}
