v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -60 0 0 {name=p1 lab=iref}
C {opin.sym} 1500 -200 0 0 {name=p2 lab=vbt}
C {iopin.sym} 60 -460 0 1 {name=p3 lab=vcc}
C {iopin.sym} 60 320 0 1 {name=p4 lab=vss}
T {Tap reference, a constant leg of the bias at a column's pin code 0} 40 -600 0 0 0.5 0.5 {}
N 60 -460 890 -460 {}
N 60 320 1300 320 {}
C {sg13g2_pr/npn13G2.sym} 450 0 0 0 {name=QST_[1..5] model=npn13G2 spiceprefix=X Nx=1}
N 470 0 510 0 {}
C {lab_pin.sym} 510 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N 470 -30 470 -150 {}
N 430 0 410 0 {}
N 410 0 410 -60 {}
N 60 -60 410 -60 {}
C {sg13g2_pr/rppd.sym} 470 100 0 0 {name=RST_[1..5] model=rppd spiceprefix=X m=1 b=0 body=vss w=1u l=46.2u}
N 470 30 470 70 {}
C {lab_wire.sym} 470 50 0 0 {name=l2 sig_type=std_logic lab=segmentt_[1..5]}
N 470 130 470 320 {}
T {five fixed 25 uA segments,
as a column at pin code 0} 200 20 0 0 0.2 0.2 {}
T {matches the column segments} 200 120 0 0 0.2 0.2 {}
N 470 -150 650 -150 {}
C {lab_wire.sym} 530 -150 0 0 {name=l3 sig_type=std_logic lab=mirrort}
C {sg13g2_pr/sg13_hv_pmos.sym} 670 -300 0 1 {name=PT_0 model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
N 650 -270 650 -150 {}
N 690 -300 850 -300 {}
N 770 -300 770 -240 {}
N 770 -240 650 -240 {}
N 650 -300 620 -300 {}
N 620 -300 620 -345 {}
N 620 -345 650 -345 {}
C {sg13g2_pr/rppd.sym} 650 -390 0 0 {name=RPT_0 model=rppd spiceprefix=X m=1 b=0 body=vss w=4u l=22.84u}
N 650 -360 650 -330 {}
N 650 -420 650 -460 {}
C {lab_wire.sym} 650 -350 0 0 {name=l4 sig_type=std_logic lab=sourcet_0}
T {1.5 kohm, as in
a column's mirror} 470 -410 0 0 0.2 0.2 {}
T {mirror input
as a column's} 480 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 870 -300 0 0 {name=PT_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
N 890 -300 920 -300 {}
N 920 -300 920 -345 {}
N 920 -345 890 -345 {}
C {sg13g2_pr/rppd.sym} 890 -390 0 0 {name=RPT_[1..6] model=rppd spiceprefix=X m=1 b=0 body=vss w=4u l=22.84u}
N 890 -360 890 -330 {}
N 890 -420 890 -460 {}
C {lab_wire.sym} 890 -350 0 0 {name=l5 sig_type=std_logic lab=sourcet_[1..6]}
T {matches XRPT_0} 1040 -410 0 0 0.2 0.2 {}
T {ratio 6, 750 uA out} 1040 -310 0 0 0.2 0.2 {}
N 890 -270 890 -30 {}
C {lab_wire.sym} 890 -120 0 0 {name=l6 sig_type=std_logic lab=cascodet_[1..6]}
C {sg13g2_pr/sg13_hv_pmos.sym} 870 0 0 0 {name=PCT_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=0.6u ng=12 m=1}
N 890 0 920 0 {}
N 920 0 920 -45 {}
N 920 -45 890 -45 {}
N 850 0 810 0 {}
C {lab_pin.sym} 810 0 0 0 {name=l7 sig_type=std_logic lab=segmentt_1}
N 890 30 890 60 {}
N 890 60 950 60 {}
N 950 60 950 -200 {}
T {cascodes as a column's,
gate on a segment foot} 700 90 0 0 0.2 0.2 {}
N 950 -200 1500 -200 {}
C {sg13g2_pr/npn13G2.sym} 1070 -100 0 0 {name=QRT_[1..21] model=npn13G2 spiceprefix=X Nx=1}
N 1090 -100 1130 -100 {}
C {lab_pin.sym} 1130 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
N 1090 -200 1090 -130 {}
N 1050 -100 1030 -100 {}
N 1030 -100 1030 -200 {}
C {sg13g2_pr/rppd.sym} 1090 0 0 0 {name=RRT_[1..21] model=rppd spiceprefix=X m=1 b=0 body=vss w=2.5u l=52.43u}
N 1090 -70 1090 -30 {}
C {lab_wire.sym} 1090 -50 0 0 {name=l9 sig_type=std_logic lab=referencet_[1..21]}
N 1090 30 1090 320 {}
T {21 x 35.7 uA, the tap tails' density
(a weight-1 tail of Nx=4 is I_nom/16)} 1170 -130 0 0 0.2 0.2 {}
T {5.45 kohm, 195 mV
as the column references} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=CT model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 1300 70 1300 -200 {}
N 1300 130 1300 320 {}
T {1.4 pF holds vbt} 1340 150 0 0 0.2 0.2 {}
