v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 100 50 0 0 {name=p2 lab=inn}
C {opin.sym} 1000 -70 0 0 {name=p3 lab=outp}
C {opin.sym} 1000 -50 0 0 {name=p4 lab=outn}
C {ipin.sym} 100 170 0 0 {name=p5 lab=vbn}
C {iopin.sym} 100 -360 0 1 {name=p6 lab=vcc}
C {iopin.sym} 100 250 0 1 {name=p7 lab=vss}
T {Switch pre-driver, outputs about 0.6 V and 0.9 V below VCC} 40 -500 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 600 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
N 320 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N 580 0 540 0 {}
C {lab_pin.sym} 540 0 0 0 {name=l2 sig_type=std_logic lab=vss}
T {3.2 mA, two stripes under
the 3 mA stripe limit} 50 8 0 0 0.2 0.2 {}
T {matches XQ1} 640 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -120 0 0 {name=R1 model=rppd spiceprefix=X w=8u l=2.62u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 580 -120 0 0 {name=R2 model=rppd spiceprefix=X w=8u l=2.62u m=1 b=0 body=vss}
T {94 ohm, 0.3 V swing at 3.2 mA,
a passive rise fast enough
to match the fall} 20 -170 0 0 0.2 0.2 {}
T {matches XR1} 760 -110 0 0 0.2 0.2 {}
N 320 -90 320 -30 {}
N 580 -90 580 -30 {}
N 320 -150 320 -190 {}
N 320 -190 580 -190 {}
N 580 -190 580 -150 {}
C {lab_wire.sym} 360 -190 0 0 {name=l3 sig_type=std_logic lab=common}
C {sg13g2_pr/rppd.sym} 450 -260 0 0 {name=R3 model=rppd spiceprefix=X w=8u l=5.28u m=1 b=0 body=vss}
T {180 ohm, high level 0.56 V down at tt,
0.60 V at the slow corners for the
1.5 V switch Vce} 150 -300 0 0 0.2 0.2 {}
N 450 -230 450 -190 {}
C {sg13g2_pr/cap_cmim.sym} 900 -260 2 0 {name=C1 model=cap_cmim spiceprefix=X w=35u l=35u m=1}
T {1.8 pF, 0.3 ns with XR3, holds the
switch-base common mode against
the tail current ripple} 940 -300 0 0 0.2 0.2 {}
N 900 -230 900 -190 {}
N 900 -190 580 -190 {}
N 100 -360 900 -360 {}
N 900 -360 900 -290 {}
N 450 -290 450 -360 {}
N 320 30 320 80 {}
N 320 80 580 80 {}
N 580 80 580 30 {}
C {lab_wire.sym} 370 80 0 0 {name=l4 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 170 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=32}
T {32 x 100 uA tail units} 470 125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 110 0 0 {name=R4 model=rppd spiceprefix=X w=8u l=1.9u m=1 b=0 body=vss}
T {70 ohm keeps the tail's drain capacitance
off the pair (design notes, clock ripple)} 480 90 0 0 0.2 0.2 {}
N 450 170 510 170 {}
C {lab_pin.sym} 510 170 0 1 {name=l5 sig_type=std_logic lab=vss}
N 100 170 410 170 {}
N 100 250 450 250 {}
N 450 250 450 200 {}
N 100 0 280 0 {}
N 100 50 660 50 {}
N 660 50 660 0 {}
N 660 0 620 0 {}
N 580 -70 1000 -70 {}
N 320 -50 1000 -50 {}
