v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap quad, three crossed switch pairs at the output node} 40 -500 0 0 0.5 0.5 {}
C {ipin.sym} 60 0 0 0 {name=p1 lab=s1p}
C {lab_pin.sym} 80 0 0 1 {name=l1 sig_type=std_logic lab=s1p}
C {ipin.sym} 60 40 0 0 {name=p2 lab=s1n}
C {lab_pin.sym} 80 40 0 1 {name=l2 sig_type=std_logic lab=s1n}
C {ipin.sym} 60 80 0 0 {name=p3 lab=s2p}
C {lab_pin.sym} 80 80 0 1 {name=l3 sig_type=std_logic lab=s2p}
C {ipin.sym} 60 120 0 0 {name=p4 lab=s2n}
C {lab_pin.sym} 80 120 0 1 {name=l4 sig_type=std_logic lab=s2n}
C {ipin.sym} 60 160 0 0 {name=p5 lab=s3p}
C {lab_pin.sym} 80 160 0 1 {name=l5 sig_type=std_logic lab=s3p}
C {ipin.sym} 60 200 0 0 {name=p6 lab=s3n}
C {lab_pin.sym} 80 200 0 1 {name=l6 sig_type=std_logic lab=s3n}
C {ipin.sym} 60 240 0 0 {name=p7 lab=e1}
C {lab_pin.sym} 80 240 0 1 {name=l7 sig_type=std_logic lab=e1}
C {ipin.sym} 60 280 0 0 {name=p8 lab=e2}
C {lab_pin.sym} 80 280 0 1 {name=l8 sig_type=std_logic lab=e2}
C {ipin.sym} 60 320 0 0 {name=p9 lab=e3}
C {lab_pin.sym} 80 320 0 1 {name=l9 sig_type=std_logic lab=e3}
C {opin.sym} 1400 -100 0 0 {name=p10 lab=np}
C {lab_pin.sym} 1380 -100 0 0 {name=l10 sig_type=std_logic lab=np}
C {opin.sym} 1400 -60 0 0 {name=p11 lab=nn}
C {lab_pin.sym} 1380 -60 0 0 {name=l11 sig_type=std_logic lab=nn}
C {iopin.sym} 60 400 0 1 {name=p12 lab=vss}
C {lab_pin.sym} 80 400 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=np}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=e1}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {crossed, a set delayed t_k
steers into OUTP; Nx=1 for
at most 1.03 mA} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 450 0 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 470 -30 0 1 {name=l17 sig_type=std_logic lab=nn}
C {lab_pin.sym} 430 0 0 0 {name=l18 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 470 30 0 1 {name=l19 sig_type=std_logic lab=e1}
C {lab_pin.sym} 470 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches XQ1P} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 650 0 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 670 -30 0 1 {name=l21 sig_type=std_logic lab=np}
C {lab_pin.sym} 630 0 0 0 {name=l22 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 670 30 0 1 {name=l23 sig_type=std_logic lab=e2}
C {lab_pin.sym} 670 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=nn}
C {lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 820 30 0 1 {name=l27 sig_type=std_logic lab=e2}
C {lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q3P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l29 sig_type=std_logic lab=np}
C {lab_pin.sym} 980 0 0 0 {name=l30 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1020 30 0 1 {name=l31 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1020 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1150 0 0 0 {name=Q3N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1170 -30 0 1 {name=l33 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1130 0 0 0 {name=l34 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1170 30 0 1 {name=l35 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1170 0 0 1 {name=l36 sig_type=std_logic lab=vss}
