v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail of one tap pair, units of weight 1, 2 and 4 switched in their emitter legs, and a bleed} 40 -500 0 0 0.5 0.5 {}
C {opin.sym} 1500 -200 0 0 {name=p1 lab=tail}
C {lab_pin.sym} 1480 -200 0 0 {name=l1 sig_type=std_logic lab=tail}
C {ipin.sym} 60 -60 0 0 {name=p2 lab=vbt}
C {lab_pin.sym} 80 -60 0 1 {name=l2 sig_type=std_logic lab=vbt}
C {ipin.sym} 60 200 0 0 {name=p3 lab=t0}
C {lab_pin.sym} 80 200 0 1 {name=l3 sig_type=std_logic lab=t0}
C {ipin.sym} 60 240 0 0 {name=p4 lab=t1}
C {lab_pin.sym} 80 240 0 1 {name=l4 sig_type=std_logic lab=t1}
C {ipin.sym} 60 280 0 0 {name=p5 lab=t2}
C {lab_pin.sym} 80 280 0 1 {name=l5 sig_type=std_logic lab=t2}
C {iopin.sym} 60 420 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 80 420 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QU1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 320 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {weight 1, I_nom/16} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 120 0 0 {name=RU1 model=rppd spiceprefix=X m=1 b=0 body=vss w=10u l=52.43u}
C {lab_pin.sym} 320 90 0 1 {name=l11 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 320 150 0 1 {name=l12 sig_type=std_logic lab=leg1}
T {1.36 kohm, a quarter of the reference's} 360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=NU1 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=8 m=1}
C {lab_pin.sym} 320 210 0 1 {name=l13 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 280 240 0 0 {name=l14 sig_type=std_logic lab=t0}
C {lab_pin.sym} 320 270 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 240 0 1 {name=l16 sig_type=std_logic lab=vss}
T {about 15 ohm on, 1 % of the leg} 340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 650 0 0 0 {name=QU2_[1..2] model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 670 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 630 0 0 0 {name=l18 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 670 30 0 1 {name=l19 sig_type=std_logic lab=unit2_[1..2]}
C {lab_pin.sym} 670 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {weight 2, two units} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 670 120 0 0 {name=RU2_[1..2] model=rppd spiceprefix=X m=1 b=0 body=vss w=10u l=52.43u}
C {lab_pin.sym} 670 90 0 1 {name=l21 sig_type=std_logic lab=unit2_[1..2]}
C {lab_pin.sym} 670 150 0 1 {name=l22 sig_type=std_logic lab=leg2_[1..2]}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 240 0 0 {name=NU2_[1..2] model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=8 m=1}
C {lab_pin.sym} 670 210 0 1 {name=l23 sig_type=std_logic lab=leg2_[1..2]}
C {lab_pin.sym} 630 240 0 0 {name=l24 sig_type=std_logic lab=t1}
C {lab_pin.sym} 670 270 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 240 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QU4_[1..4] model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l28 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1020 30 0 1 {name=l29 sig_type=std_logic lab=unit4_[1..4]}
C {lab_pin.sym} 1020 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {weight 4, four units} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 120 0 0 {name=RU4_[1..4] model=rppd spiceprefix=X m=1 b=0 body=vss w=10u l=52.43u}
C {lab_pin.sym} 1020 90 0 1 {name=l31 sig_type=std_logic lab=unit4_[1..4]}
C {lab_pin.sym} 1020 150 0 1 {name=l32 sig_type=std_logic lab=leg4_[1..4]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=NU4_[1..4] model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=8 m=1}
C {lab_pin.sym} 1020 210 0 1 {name=l33 sig_type=std_logic lab=leg4_[1..4]}
C {lab_pin.sym} 980 240 0 0 {name=l34 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1020 270 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 240 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1350 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1370 -30 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1330 0 0 0 {name=l38 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1370 30 0 1 {name=l39 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 1370 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {about 20 uA at every TAP code keeps
the pair and the tail collectors biased} 1390 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1370 120 0 0 {name=RB model=rppd spiceprefix=X m=1 b=0 body=vss w=1.4u l=52.43u}
C {lab_pin.sym} 1370 90 0 1 {name=l41 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 1370 150 0 1 {name=l42 sig_type=std_logic lab=vss}
