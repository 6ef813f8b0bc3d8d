v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column 3 carry hold, a replica of the pre-driver's levels holding its switch off} 40 -560 0 0 0.5 0.5 {}
C {opin.sym} 1000 -130 0 0 {name=p1 lab=outp}
C {opin.sym} 1000 -280 0 0 {name=p2 lab=outn}
C {ipin.sym} 60 200 0 0 {name=p3 lab=vbn}
C {iopin.sym} 60 -420 0 1 {name=p4 lab=vcc}
C {iopin.sym} 60 320 0 1 {name=p5 lab=vss}
N 60 -420 330 -420 {}
N 60 320 500 320 {}
T {Each resistor is a string of the pre-driver's own units, and the drain of XM1 sits
near the pre-driver's tail NMOS drain, so both levels follow the pre-driver's within
3 mV at every corner. The first replica, one narrow resistor each and XM1's drain
a volt higher, sat 19 to 40 mV low.} 640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -340 0 0 {name=RH[1..8] model=rppd spiceprefix=X m=1 b=0 body=vss w=8u l=5.28u}
C {lab_pin.sym} 500 -370 0 1 {name=l1 sig_type=std_logic lab=vcc,high[1..7]}
C {lab_pin.sym} 500 -310 0 1 {name=l2 sig_type=std_logic lab=high[1..7],outn}
T {XR3 of the pre-driver eight times at an eighth
of its current, so outn sits at its high level} 640 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -280 0 0 {name=l3 sig_type=std_logic lab=outn}
N 980 -280 1000 -280 {}
C {sg13g2_pr/rppd.sym} 500 -220 0 0 {name=RS[1..8] model=rppd spiceprefix=X m=1 b=0 body=vss w=8u l=2.62u}
C {lab_pin.sym} 500 -250 0 1 {name=l4 sig_type=std_logic lab=outn,swing[1..7]}
C {lab_pin.sym} 500 -190 0 1 {name=l5 sig_type=std_logic lab=swing[1..7],outp}
T {XR1 eight times, the low level on outp} 640 -230 0 0 0.2 0.2 {}
N 500 -130 1000 -130 {}
N 440 -130 500 -130 {}
N 440 -130 440 -80 {}
N 440 -80 460 -80 {}
N 500 -130 500 -110 {}
C {lab_wire.sym} 700 -130 0 0 {name=l6 sig_type=std_logic lab=outp}
C {sg13g2_pr/npn13G2.sym} 480 -80 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
N 500 -80 540 -80 {}
C {lab_pin.sym} 540 -80 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -50 0 1 {name=l8 sig_type=std_logic lab=foot}
T {stands in for the pre-driver's on transistor} 640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 40 0 0 {name=RD[1..11] model=rppd spiceprefix=X m=1 b=0 body=vss w=8u l=1.9u}
C {lab_pin.sym} 500 10 0 1 {name=l9 sig_type=std_logic lab=foot,drop[1..10]}
C {lab_pin.sym} 500 70 0 1 {name=l10 sig_type=std_logic lab=drop[1..10],sink}
T {XR4 eight times, and three more units for QD's lower current
density (0.4 mA a stripe against 1.6), so the two tail NMOS keep
their current ratio where they near triode at the slow corners}} 640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=4}
C {lab_pin.sym} 500 170 0 1 {name=l11 sig_type=std_logic lab=sink}
N 60 200 460 200 {}
N 500 200 540 200 {}
C {lab_pin.sym} 540 200 0 1 {name=l12 sig_type=std_logic lab=vss}
N 500 230 500 320 {}
T {4 x 100 uA, an eighth of the pre-driver} 620 185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=C2 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
N 200 -420 200 -280 {}
C {lab_pin.sym} 200 -220 0 1 {name=l13 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 330 -250 0 0 {name=C1 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
N 330 -420 330 -280 {}
C {lab_pin.sym} 330 -220 0 1 {name=l14 sig_type=std_logic lab=outn}
T {0.6 pF each, XC1 on outn and
XC2 on outp, hold both levels
against the switch's coupling} 160 -500 0 0 0.2 0.2 {}
