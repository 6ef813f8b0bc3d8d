v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -20 0 0 {name=p1 lab=s0p}
C {ipin.sym} 60 20 0 0 {name=p2 lab=s0n}
C {ipin.sym} 60 60 0 0 {name=p3 lab=s1p}
C {ipin.sym} 60 100 0 0 {name=p4 lab=s1n}
C {ipin.sym} 60 140 0 0 {name=p5 lab=s2p}
C {ipin.sym} 60 180 0 0 {name=p6 lab=s2n}
C {ipin.sym} 60 220 0 0 {name=p7 lab=s3p}
C {ipin.sym} 60 260 0 0 {name=p8 lab=s3n}
C {ipin.sym} 60 300 0 0 {name=p9 lab=vb0}
C {ipin.sym} 60 340 0 0 {name=p10 lab=vb1}
C {ipin.sym} 60 380 0 0 {name=p11 lab=vb2}
C {ipin.sym} 60 420 0 0 {name=p12 lab=vb3}
C {opin.sym} 3200 -120 0 0 {name=p13 lab=np}
C {opin.sym} 3200 -160 0 0 {name=p14 lab=nn}
C {iopin.sym} 60 520 0 1 {name=p15 lab=vss}
T {Four column switch pairs over their degenerated tails, for one ladder position} 40 -300 0 0 0.5 0.5 {}
T {Emitter resistors are rppd: a few squares at 260 ohm/sq keep each one small, and its 170 ppm/K holds
the 200 mV drop steady over temperature, where rsil would drift 3100 ppm/K.} 40 -250 0 0 0.25 0.25 {}
N 60 -20 120 -20 {}
C {lab_pin.sym} 120 -20 0 1 {name=l1 sig_type=std_logic lab=s0p}
N 60 20 120 20 {}
C {lab_pin.sym} 120 20 0 1 {name=l2 sig_type=std_logic lab=s0n}
N 60 60 120 60 {}
C {lab_pin.sym} 120 60 0 1 {name=l3 sig_type=std_logic lab=s1p}
N 60 100 120 100 {}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=s1n}
N 60 140 120 140 {}
C {lab_pin.sym} 120 140 0 1 {name=l5 sig_type=std_logic lab=s2p}
N 60 180 120 180 {}
C {lab_pin.sym} 120 180 0 1 {name=l6 sig_type=std_logic lab=s2n}
N 60 220 120 220 {}
C {lab_pin.sym} 120 220 0 1 {name=l7 sig_type=std_logic lab=s3p}
N 60 260 120 260 {}
C {lab_pin.sym} 120 260 0 1 {name=l8 sig_type=std_logic lab=s3n}
N 60 300 120 300 {}
C {lab_pin.sym} 120 300 0 1 {name=l9 sig_type=std_logic lab=vb0}
N 60 340 120 340 {}
C {lab_pin.sym} 120 340 0 1 {name=l10 sig_type=std_logic lab=vb1}
N 60 380 120 380 {}
C {lab_pin.sym} 120 380 0 1 {name=l11 sig_type=std_logic lab=vb2}
N 60 420 120 420 {}
C {lab_pin.sym} 120 420 0 1 {name=l12 sig_type=std_logic lab=vb3}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q0N model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 800 0 0 1 {name=Q0P model=npn13G2 spiceprefix=X Nx=4}
N 520 0 560 0 {}
C {lab_pin.sym} 560 0 0 1 {name=l13 sig_type=std_logic lab=vss}
N 780 0 740 0 {}
C {lab_pin.sym} 740 0 0 0 {name=l14 sig_type=std_logic lab=vss}
N 480 0 450 0 {}
C {lab_pin.sym} 450 0 0 0 {name=l15 sig_type=std_logic lab=s0p}
N 820 0 850 0 {}
C {lab_pin.sym} 850 0 0 1 {name=l16 sig_type=std_logic lab=s0n}
N 520 -30 520 -160 {}
N 780 -30 780 -120 {}
N 520 30 520 80 {}
N 520 80 780 80 {}
N 780 80 780 30 {}
C {lab_wire.sym} 560 80 0 0 {name=l17 sig_type=std_logic lab=emitter0}
C {sg13g2_pr/npn13G2.sym} 630 170 0 0 {name=T0_[1..4] model=npn13G2 spiceprefix=X Nx=10}
N 650 170 690 170 {}
C {lab_pin.sym} 690 170 0 1 {name=l18 sig_type=std_logic lab=vss}
N 650 80 650 140 {}
N 610 170 580 170 {}
C {lab_pin.sym} 580 170 0 0 {name=l19 sig_type=std_logic lab=vb0}
C {sg13g2_pr/rppd.sym} 650 260 0 0 {name=R0_[1..4] model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
N 650 200 650 230 {}
C {lab_wire.sym} 650 215 0 0 {name=l20 sig_type=std_logic lab=foot0_[1..4]}
N 650 290 650 420 {}
T {0.86 mA a stripe at pin code 7,
near peak ft. The low Vbe keeps
the off side under 1.5 V Vce.
Self-heating on} 260 -60 0 0 0.2 0.2 {}
T {matches XQ0N} 840 -60 0 0 0.2 0.2 {}
T {four quarter tails,
57.5 uA per Nx like
the column reference} 420 120 0 0 0.2 0.2 {}
T {342 ohm, 197 mV
at 575 uA, 4 um
for 1.2 mA per um} 420 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 1 {name=Q1P model=npn13G2 spiceprefix=X Nx=4}
N 1220 0 1260 0 {}
C {lab_pin.sym} 1260 0 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1480 0 1440 0 {}
C {lab_pin.sym} 1440 0 0 0 {name=l22 sig_type=std_logic lab=vss}
N 1180 0 1150 0 {}
C {lab_pin.sym} 1150 0 0 0 {name=l23 sig_type=std_logic lab=s1p}
N 1520 0 1550 0 {}
C {lab_pin.sym} 1550 0 0 1 {name=l24 sig_type=std_logic lab=s1n}
N 1220 -30 1220 -160 {}
N 1480 -30 1480 -120 {}
N 1220 30 1220 80 {}
N 1220 80 1480 80 {}
N 1480 80 1480 30 {}
C {lab_wire.sym} 1260 80 0 0 {name=l25 sig_type=std_logic lab=emitter1}
C {sg13g2_pr/npn13G2.sym} 1330 170 0 0 {name=T1_[1..4] model=npn13G2 spiceprefix=X Nx=10}
N 1350 170 1390 170 {}
C {lab_pin.sym} 1390 170 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1350 80 1350 140 {}
N 1310 170 1280 170 {}
C {lab_pin.sym} 1280 170 0 0 {name=l27 sig_type=std_logic lab=vb1}
C {sg13g2_pr/rppd.sym} 1350 260 0 0 {name=R1_[1..4] model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
N 1350 200 1350 230 {}
C {lab_wire.sym} 1350 215 0 0 {name=l28 sig_type=std_logic lab=foot1_[1..4]}
N 1350 290 1350 420 {}
T {matches XQ0N} 1060 -60 0 0 0.2 0.2 {}
T {matches XQ0N} 1540 -60 0 0 0.2 0.2 {}
T {matches XT0_1} 1180 120 0 0 0.2 0.2 {}
T {matches XR0_1} 1180 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 1 {name=Q2P model=npn13G2 spiceprefix=X Nx=4}
N 1920 0 1960 0 {}
C {lab_pin.sym} 1960 0 0 1 {name=l29 sig_type=std_logic lab=vss}
N 2180 0 2140 0 {}
C {lab_pin.sym} 2140 0 0 0 {name=l30 sig_type=std_logic lab=vss}
N 1880 0 1850 0 {}
C {lab_pin.sym} 1850 0 0 0 {name=l31 sig_type=std_logic lab=s2p}
N 2220 0 2250 0 {}
C {lab_pin.sym} 2250 0 0 1 {name=l32 sig_type=std_logic lab=s2n}
N 1920 -30 1920 -160 {}
N 2180 -30 2180 -120 {}
N 1920 30 1920 80 {}
N 1920 80 2180 80 {}
N 2180 80 2180 30 {}
C {lab_wire.sym} 1960 80 0 0 {name=l33 sig_type=std_logic lab=emitter2}
C {sg13g2_pr/npn13G2.sym} 2030 170 0 0 {name=T2_[1..4] model=npn13G2 spiceprefix=X Nx=10}
N 2050 170 2090 170 {}
C {lab_pin.sym} 2090 170 0 1 {name=l34 sig_type=std_logic lab=vss}
N 2050 80 2050 140 {}
N 2010 170 1980 170 {}
C {lab_pin.sym} 1980 170 0 0 {name=l35 sig_type=std_logic lab=vb2}
C {sg13g2_pr/rppd.sym} 2050 260 0 0 {name=R2_[1..4] model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
N 2050 200 2050 230 {}
C {lab_wire.sym} 2050 215 0 0 {name=l36 sig_type=std_logic lab=foot2_[1..4]}
N 2050 290 2050 420 {}
T {matches XQ0N} 1760 -60 0 0 0.2 0.2 {}
T {matches XQ0N} 2240 -60 0 0 0.2 0.2 {}
T {matches XT0_1} 1880 120 0 0 0.2 0.2 {}
T {matches XR0_1} 1880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=Q3N model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 2900 0 0 1 {name=Q3P model=npn13G2 spiceprefix=X Nx=4}
N 2620 0 2660 0 {}
C {lab_pin.sym} 2660 0 0 1 {name=l37 sig_type=std_logic lab=vss}
N 2880 0 2840 0 {}
C {lab_pin.sym} 2840 0 0 0 {name=l38 sig_type=std_logic lab=vss}
N 2580 0 2550 0 {}
C {lab_pin.sym} 2550 0 0 0 {name=l39 sig_type=std_logic lab=s3p}
N 2920 0 2950 0 {}
C {lab_pin.sym} 2950 0 0 1 {name=l40 sig_type=std_logic lab=s3n}
N 2620 -30 2620 -160 {}
N 2880 -30 2880 -120 {}
N 2620 30 2620 80 {}
N 2620 80 2880 80 {}
N 2880 80 2880 30 {}
C {lab_wire.sym} 2660 80 0 0 {name=l41 sig_type=std_logic lab=emitter3}
C {sg13g2_pr/npn13G2.sym} 2730 170 0 0 {name=T3_[1..4] model=npn13G2 spiceprefix=X Nx=10}
N 2750 170 2790 170 {}
C {lab_pin.sym} 2790 170 0 1 {name=l42 sig_type=std_logic lab=vss}
N 2750 80 2750 140 {}
N 2710 170 2680 170 {}
C {lab_pin.sym} 2680 170 0 0 {name=l43 sig_type=std_logic lab=vb3}
C {sg13g2_pr/rppd.sym} 2750 260 0 0 {name=R3_[1..4] model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
N 2750 200 2750 230 {}
C {lab_wire.sym} 2750 215 0 0 {name=l44 sig_type=std_logic lab=foot3_[1..4]}
N 2750 290 2750 420 {}
T {matches XQ0N} 2460 -60 0 0 0.2 0.2 {}
T {matches XQ0N} 2940 -60 0 0 0.2 0.2 {}
T {matches XT0_1} 2580 120 0 0 0.2 0.2 {}
T {matches XR0_1} 2580 240 0 0 0.2 0.2 {}
N 500 -160 3200 -160 {}
N 700 -120 3200 -120 {}
N 60 520 220 520 {}
N 220 520 220 420 {}
N 220 420 2800 420 {}
