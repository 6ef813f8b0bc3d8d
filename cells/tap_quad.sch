v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -20 0 0 {name=p1 lab=s1p}
C {ipin.sym} 60 20 0 0 {name=p2 lab=s1n}
C {ipin.sym} 60 60 0 0 {name=p3 lab=s2p}
C {ipin.sym} 60 100 0 0 {name=p4 lab=s2n}
C {ipin.sym} 60 140 0 0 {name=p5 lab=s3p}
C {ipin.sym} 60 180 0 0 {name=p6 lab=s3n}
C {iopin.sym} 60 300 0 1 {name=p7 lab=e1}
C {iopin.sym} 60 340 0 1 {name=p8 lab=e2}
C {iopin.sym} 60 380 0 1 {name=p9 lab=e3}
C {opin.sym} 1900 -120 0 0 {name=p10 lab=np}
C {opin.sym} 1900 -160 0 0 {name=p11 lab=nn}
C {iopin.sym} 60 460 0 1 {name=p12 lab=vss}
T {Three crossed tap switch pairs for the output node, tails outside} 40 -300 0 0 0.5 0.5 {}
N 60 -20 120 -20 {}
C {lab_pin.sym} 120 -20 0 1 {name=l1 sig_type=std_logic lab=s1p}
N 60 20 120 20 {}
C {lab_pin.sym} 120 20 0 1 {name=l2 sig_type=std_logic lab=s1n}
N 60 60 120 60 {}
C {lab_pin.sym} 120 60 0 1 {name=l3 sig_type=std_logic lab=s2p}
N 60 100 120 100 {}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=s2n}
N 60 140 120 140 {}
C {lab_pin.sym} 120 140 0 1 {name=l5 sig_type=std_logic lab=s3p}
N 60 180 120 180 {}
C {lab_pin.sym} 120 180 0 1 {name=l6 sig_type=std_logic lab=s3n}
N 60 300 120 300 {}
C {lab_pin.sym} 120 300 0 1 {name=l7 sig_type=std_logic lab=e1}
N 60 340 120 340 {}
C {lab_pin.sym} 120 340 0 1 {name=l8 sig_type=std_logic lab=e2}
N 60 380 120 380 {}
C {lab_pin.sym} 120 380 0 1 {name=l9 sig_type=std_logic lab=e3}
N 60 460 120 460 {}
C {lab_pin.sym} 120 460 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 800 0 0 1 {name=Q1N model=npn13G2 spiceprefix=X Nx=1}
N 520 0 560 0 {}
C {lab_pin.sym} 560 0 0 1 {name=l11 sig_type=std_logic lab=vss}
N 780 0 740 0 {}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
N 480 0 450 0 {}
C {lab_pin.sym} 450 0 0 0 {name=l13 sig_type=std_logic lab=s1p}
N 820 0 850 0 {}
C {lab_pin.sym} 850 0 0 1 {name=l14 sig_type=std_logic lab=s1n}
N 520 -30 520 -120 {}
N 780 -30 780 -160 {}
N 520 30 520 80 {}
N 520 80 780 80 {}
N 780 80 780 30 {}
C {lab_wire.sym} 560 80 0 0 {name=l15 sig_type=std_logic lab=e1}
T {1.03 mA at most (TAP = 7
plus the bleed), one stripe} 260 -60 0 0 0.2 0.2 {}
T {matches XQ1P} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 1 {name=Q2N model=npn13G2 spiceprefix=X Nx=1}
N 1020 0 1060 0 {}
C {lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=vss}
N 1280 0 1240 0 {}
C {lab_pin.sym} 1240 0 0 0 {name=l17 sig_type=std_logic lab=vss}
N 980 0 950 0 {}
C {lab_pin.sym} 950 0 0 0 {name=l18 sig_type=std_logic lab=s2p}
N 1320 0 1350 0 {}
C {lab_pin.sym} 1350 0 0 1 {name=l19 sig_type=std_logic lab=s2n}
N 1020 -30 1020 -120 {}
N 1280 -30 1280 -160 {}
N 1020 30 1020 80 {}
N 1020 80 1280 80 {}
N 1280 80 1280 30 {}
C {lab_wire.sym} 1060 80 0 0 {name=l20 sig_type=std_logic lab=e2}
T {matches XQ1P} 860 -60 0 0 0.2 0.2 {}
T {matches XQ1P} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q3P model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 1 {name=Q3N model=npn13G2 spiceprefix=X Nx=1}
N 1520 0 1560 0 {}
C {lab_pin.sym} 1560 0 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1780 0 1740 0 {}
C {lab_pin.sym} 1740 0 0 0 {name=l22 sig_type=std_logic lab=vss}
N 1480 0 1450 0 {}
C {lab_pin.sym} 1450 0 0 0 {name=l23 sig_type=std_logic lab=s3p}
N 1820 0 1850 0 {}
C {lab_pin.sym} 1850 0 0 1 {name=l24 sig_type=std_logic lab=s3n}
N 1520 -30 1520 -120 {}
N 1780 -30 1780 -160 {}
N 1520 30 1520 80 {}
N 1520 80 1780 80 {}
N 1780 80 1780 30 {}
C {lab_wire.sym} 1560 80 0 0 {name=l25 sig_type=std_logic lab=e3}
T {matches XQ1P} 1360 -60 0 0 0.2 0.2 {}
T {matches XQ1P} 1840 -60 0 0 0.2 0.2 {}
N 520 -120 1900 -120 {}
N 780 -160 1900 -160 {}
