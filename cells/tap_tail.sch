v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 1700 -200 0 0 {name=p1 lab=tail}
C {ipin.sym} 60 -120 0 0 {name=p2 lab=vbt}
C {ipin.sym} 60 500 0 0 {name=p3 lab=t0}
C {ipin.sym} 60 540 0 0 {name=p4 lab=t1}
C {ipin.sym} 60 580 0 0 {name=p5 lab=t2}
C {iopin.sym} 60 420 0 1 {name=p6 lab=vss}
T {Tail of one tap pair, units of weight 1, 2 and 4 switched in their emitter legs, and a bleed} 40 -500 0 0 0.5 0.5 {}
N 60 500 120 500 {}
C {lab_pin.sym} 120 500 0 1 {name=l1 sig_type=std_logic lab=t0}
N 60 540 120 540 {}
C {lab_pin.sym} 120 540 0 1 {name=l2 sig_type=std_logic lab=t1}
N 60 580 120 580 {}
C {lab_pin.sym} 120 580 0 1 {name=l3 sig_type=std_logic lab=t2}
N 320 -200 1700 -200 {}
N 60 -120 1480 -120 {}
N 60 420 1520 420 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QU1 model=npn13G2 spiceprefix=X Nx=4}
N 320 -30 320 -200 {}
N 280 0 280 -120 {}
N 320 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {weight 1, I_nom/16} 420 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 120 0 0 {name=RU1 model=rppd spiceprefix=X m=1 b=0 body=vss w=10u l=52.43u}
N 320 30 320 90 {}
C {lab_wire.sym} 320 60 0 0 {name=l5 sig_type=std_logic lab=unit1}
T {1.36 kohm, a quarter of
the reference's} 450 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=NU1 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=8 m=1}
N 320 150 320 210 {}
C {lab_wire.sym} 320 180 0 0 {name=l6 sig_type=std_logic lab=leg1}
N 320 240 360 240 {}
C {lab_pin.sym} 360 240 0 1 {name=l7 sig_type=std_logic lab=vss}
N 280 240 250 240 {}
C {lab_pin.sym} 250 240 0 0 {name=l8 sig_type=std_logic lab=t0}
N 320 270 320 420 {}
T {about 15 ohm on,
1 % of the leg} 450 225 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QU2_[1..2] model=npn13G2 spiceprefix=X Nx=4}
N 720 -30 720 -200 {}
N 680 0 680 -120 {}
N 720 0 760 0 {}
C {lab_pin.sym} 760 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {weight 2, two units} 820 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 120 0 0 {name=RU2_[1..2] model=rppd spiceprefix=X m=1 b=0 body=vss w=10u l=52.43u}
N 720 30 720 90 {}
C {lab_wire.sym} 720 60 0 0 {name=l10 sig_type=std_logic lab=unit2_[1..2]}
T {matches XRU1} 850 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=NU2_[1..2] model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=8 m=1}
N 720 150 720 210 {}
C {lab_wire.sym} 720 180 0 0 {name=l11 sig_type=std_logic lab=leg2_[1..2]}
N 720 240 760 240 {}
C {lab_pin.sym} 760 240 0 1 {name=l12 sig_type=std_logic lab=vss}
N 680 240 650 240 {}
C {lab_pin.sym} 650 240 0 0 {name=l13 sig_type=std_logic lab=t1}
N 720 270 720 420 {}
T {matches XNU1} 850 225 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=QU4_[1..4] model=npn13G2 spiceprefix=X Nx=4}
N 1120 -30 1120 -200 {}
N 1080 0 1080 -120 {}
N 1120 0 1160 0 {}
C {lab_pin.sym} 1160 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {weight 4, four units} 1220 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 120 0 0 {name=RU4_[1..4] model=rppd spiceprefix=X m=1 b=0 body=vss w=10u l=52.43u}
N 1120 30 1120 90 {}
C {lab_wire.sym} 1120 60 0 0 {name=l15 sig_type=std_logic lab=unit4_[1..4]}
T {matches XRU1} 1250 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=NU4_[1..4] model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=8 m=1}
N 1120 150 1120 210 {}
C {lab_wire.sym} 1120 180 0 0 {name=l16 sig_type=std_logic lab=leg4_[1..4]}
N 1120 240 1160 240 {}
C {lab_pin.sym} 1160 240 0 1 {name=l17 sig_type=std_logic lab=vss}
N 1080 240 1050 240 {}
C {lab_pin.sym} 1050 240 0 0 {name=l18 sig_type=std_logic lab=t2}
N 1120 270 1120 420 {}
T {matches XNU1} 1250 225 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
N 1520 -30 1520 -200 {}
N 1480 0 1480 -120 {}
N 1520 0 1560 0 {}
C {lab_pin.sym} 1560 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {about 20 uA at every TAP code keeps
the pair and the tail collectors biased} 1620 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 120 0 0 {name=RB model=rppd spiceprefix=X m=1 b=0 body=vss w=1.4u l=52.43u}
N 1520 30 1520 90 {}
C {lab_wire.sym} 1520 60 0 0 {name=l20 sig_type=std_logic lab=bleed}
N 1520 150 1520 420 {}
T {9.75 kohm, 0.2 V for
the bleed's 20 uA} 1650 95 0 0 0.2 0.2 {}
