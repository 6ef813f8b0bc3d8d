v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 0 0 0 {name=p1 lab=ap}
C {ipin.sym} 100 50 0 0 {name=p2 lab=an}
C {opin.sym} 1100 -80 0 0 {name=p3 lab=yp}
C {opin.sym} 1100 -60 0 0 {name=p4 lab=yn}
C {ipin.sym} 100 260 0 0 {name=p5 lab=vbn}
C {iopin.sym} 100 -220 0 1 {name=p6 lab=vcc}
C {iopin.sym} 100 340 0 1 {name=p7 lab=vss}
T {CML buffer, single level} 40 -360 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {1.6 mA peak, under the
3 mA stripe limit} 50 8 0 0 0.2 0.2 {}
T {matches XQ1} 740 -40 0 0 0.2 0.2 {}
N 320 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N 680 0 640 0 {}
C {lab_pin.sym} 640 0 0 0 {name=l2 sig_type=std_logic lab=vss}
N 320 30 320 80 {}
N 320 80 680 80 {}
N 680 80 680 30 {}
C {lab_wire.sym} 400 80 0 0 {name=l3 sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 500 150 0 0 {name=R3 model=rppd spiceprefix=X w=3u l=2.27u m=1 b=0 body=vss}
T {220 ohm keeps the tail drain under
the 1.6 V drain-bulk limit} 250 158 0 0 0.2 0.2 {}
N 500 80 500 120 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 260 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=16}
T {1.6 mA tail for a fan-out of 9} 520 220 0 0 0.2 0.2 {}
N 500 180 500 230 {}
C {lab_wire.sym} 500 205 0 0 {name=l4 sig_type=std_logic lab=foot}
N 500 260 540 260 {}
C {lab_pin.sym} 540 260 0 1 {name=l5 sig_type=std_logic lab=vss}
N 100 260 460 260 {}
N 100 340 500 340 {}
N 500 340 500 290 {}
C {sg13g2_pr/rppd.sym} 320 -140 0 0 {name=R2 model=rppd spiceprefix=X w=1.6u l=0.75u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 680 -140 0 0 {name=R1 model=rppd spiceprefix=X w=1.6u l=0.75u m=1 b=0 body=vss}
T {matches XR1} 70 -132 0 0 0.2 0.2 {}
T {166 ohm, 4% under the gates
because the tail at its high
drain carries 4% more} 900 -150 0 0 0.2 0.2 {}
N 320 -110 320 -30 {}
N 680 -110 680 -30 {}
N 100 -220 680 -220 {}
N 680 -220 680 -170 {}
N 320 -170 320 -220 {}
N 100 0 280 0 {}
N 100 50 760 50 {}
N 760 50 760 0 {}
N 760 0 720 0 {}
N 680 -80 1100 -80 {}
N 320 -60 1100 -60 {}
