v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap reference, a constant leg of the bias at a column's pin code 0} 40 -500 0 0 0.5 0.5 {}
C {ipin.sym} 60 -60 0 0 {name=p1 lab=iref}
C {lab_pin.sym} 80 -60 0 1 {name=l1 sig_type=std_logic lab=iref}
C {opin.sym} 1900 -200 0 0 {name=p2 lab=vbt}
C {lab_pin.sym} 1880 -200 0 0 {name=l2 sig_type=std_logic lab=vbt}
C {iopin.sym} 60 -460 0 1 {name=p3 lab=vcc}
C {lab_pin.sym} 80 -460 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {iopin.sym} 60 320 0 1 {name=p4 lab=vss}
C {lab_pin.sym} 80 320 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QST_[1..5] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=mirrort}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=segmentt_[1..5]}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {five fixed 25 uA segments, as a column at pin code 0} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 120 0 0 {name=RST_[1..5] model=rppd spiceprefix=X m=1 b=0 body=vss w=1u l=46.2u}
C {lab_pin.sym} 300 90 0 1 {name=l9 sig_type=std_logic lab=segmentt_[1..5]}
C {lab_pin.sym} 300 150 0 1 {name=l10 sig_type=std_logic lab=vss}
T {matches the column segments} 340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=PT_0 model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
C {lab_pin.sym} 620 -270 0 1 {name=l11 sig_type=std_logic lab=mirrort}
C {lab_pin.sym} 580 -300 0 0 {name=l12 sig_type=std_logic lab=mirrort}
C {lab_pin.sym} 620 -330 0 1 {name=l13 sig_type=std_logic lab=sourcet_0}
C {lab_pin.sym} 620 -300 0 1 {name=l14 sig_type=std_logic lab=sourcet_0}
T {mirror input as a column's} 640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -400 0 0 {name=RPT_0 model=rppd spiceprefix=X m=1 b=0 body=vss w=4u l=22.84u}
C {lab_pin.sym} 620 -430 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 -370 0 1 {name=l16 sig_type=std_logic lab=sourcet_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=PT_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
C {lab_pin.sym} 920 -270 0 1 {name=l17 sig_type=std_logic lab=cascodet_[1..6]}
C {lab_pin.sym} 880 -300 0 0 {name=l18 sig_type=std_logic lab=mirrort}
C {lab_pin.sym} 920 -330 0 1 {name=l19 sig_type=std_logic lab=sourcet_[1..6]}
C {lab_pin.sym} 920 -300 0 1 {name=l20 sig_type=std_logic lab=sourcet_[1..6]}
T {ratio 6, 750 uA out} 940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -400 0 0 {name=RPT_[1..6] model=rppd spiceprefix=X m=1 b=0 body=vss w=4u l=22.84u}
C {lab_pin.sym} 920 -430 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 920 -370 0 1 {name=l22 sig_type=std_logic lab=sourcet_[1..6]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=PCT_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=0.6u ng=12 m=1}
C {lab_pin.sym} 1220 -170 0 1 {name=l23 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1180 -200 0 0 {name=l24 sig_type=std_logic lab=segmentt_1}
C {lab_pin.sym} 1220 -230 0 1 {name=l25 sig_type=std_logic lab=cascodet_[1..6]}
C {lab_pin.sym} 1220 -200 0 1 {name=l26 sig_type=std_logic lab=cascodet_[1..6]}
T {cascodes as a column's, gate on a segment foot} 1240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -100 0 0 {name=QRT_[1..21] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -130 0 1 {name=l27 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1480 -100 0 0 {name=l28 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1520 -70 0 1 {name=l29 sig_type=std_logic lab=referencet_[1..21]}
C {lab_pin.sym} 1520 -100 0 1 {name=l30 sig_type=std_logic lab=vss}
T {21 x 35.7 uA, the tap tails' density
(a weight-1 tail of Nx=4 is I_nom/16)} 1540 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 20 0 0 {name=RRT_[1..21] model=rppd spiceprefix=X m=1 b=0 body=vss w=2.5u l=52.43u}
C {lab_pin.sym} 1520 -10 0 1 {name=l31 sig_type=std_logic lab=referencet_[1..21]}
C {lab_pin.sym} 1520 50 0 1 {name=l32 sig_type=std_logic lab=vss}
T {5.45 kohm, 195 mV as the column references} 1560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 100 0 0 {name=CT model=cap_cmim spiceprefix=X w=30u l=30u m=1}
C {lab_pin.sym} 1700 70 0 1 {name=l33 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1700 130 0 1 {name=l34 sig_type=std_logic lab=vss}
T {1.4 pF holds vbt} 1740 80 0 0 0.2 0.2 {}
