v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch_quad: drawn by scripts/draw_schematic.py from cells/switch_quad.net} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=s0p}
C {iopin.sym} -200 40 0 0 {name=p2 lab=s0n}
C {iopin.sym} -200 80 0 0 {name=p3 lab=s1p}
C {iopin.sym} -200 120 0 0 {name=p4 lab=s1n}
C {iopin.sym} -200 160 0 0 {name=p5 lab=s2p}
C {iopin.sym} -200 200 0 0 {name=p6 lab=s2n}
C {iopin.sym} -200 240 0 0 {name=p7 lab=s3p}
C {iopin.sym} -200 280 0 0 {name=p8 lab=s3n}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vb0}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vb1}
C {iopin.sym} -200 400 0 0 {name=p11 lab=vb2}
C {iopin.sym} -200 440 0 0 {name=p12 lab=vb3}
C {iopin.sym} -200 480 0 0 {name=p13 lab=np}
C {iopin.sym} -200 520 0 0 {name=p14 lab=nn}
C {iopin.sym} -200 560 0 0 {name=p15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q0N model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1_0 sig_type=std_logic lab=nn}
C {lab_pin.sym} -20 0 0 1 {name=l1_1 sig_type=std_logic lab=s0p}
C {lab_pin.sym} 20 30 0 0 {name=l1_2 sig_type=std_logic lab=emitter0}
C {lab_pin.sym} 20 0 0 0 {name=l1_3 sig_type=std_logic lab=vss}
T {0.86 mA a stripe at pin code 7, near peak ft; low Vbe keeps the off side under 1.5 V Vce; self-heating on} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q0P model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 440 -30 0 0 {name=l2_0 sig_type=std_logic lab=np}
C {lab_pin.sym} 400 0 0 1 {name=l2_1 sig_type=std_logic lab=s0n}
C {lab_pin.sym} 440 30 0 0 {name=l2_2 sig_type=std_logic lab=emitter0}
C {lab_pin.sym} 440 0 0 0 {name=l2_3 sig_type=std_logic lab=vss}
T {matches XQ0N} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=T0_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 860 -30 0 0 {name=l3_0 sig_type=std_logic lab=emitter0}
C {lab_pin.sym} 820 0 0 1 {name=l3_1 sig_type=std_logic lab=vb0}
C {lab_pin.sym} 860 30 0 0 {name=l3_2 sig_type=std_logic lab=foot0_1}
C {lab_pin.sym} 860 0 0 0 {name=l3_3 sig_type=std_logic lab=vss}
T {quarter tail, 57.5 uA per Nx like the column reference} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R0_1 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 1260 -30 0 0 {name=l4_0 sig_type=std_logic lab=foot0_1}
C {lab_pin.sym} 1260 30 0 0 {name=l4_1 sig_type=std_logic lab=vss}
T {342 ohm, 197 mV at 575 uA, 4 um for 1.2 mA per um} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=T0_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1700 -30 0 0 {name=l5_0 sig_type=std_logic lab=emitter0}
C {lab_pin.sym} 1660 0 0 1 {name=l5_1 sig_type=std_logic lab=vb0}
C {lab_pin.sym} 1700 30 0 0 {name=l5_2 sig_type=std_logic lab=foot0_2}
C {lab_pin.sym} 1700 0 0 0 {name=l5_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R0_2 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 2100 -30 0 0 {name=l6_0 sig_type=std_logic lab=foot0_2}
C {lab_pin.sym} 2100 30 0 0 {name=l6_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=T0_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 230 0 0 {name=l7_0 sig_type=std_logic lab=emitter0}
C {lab_pin.sym} -20 260 0 1 {name=l7_1 sig_type=std_logic lab=vb0}
C {lab_pin.sym} 20 290 0 0 {name=l7_2 sig_type=std_logic lab=foot0_3}
C {lab_pin.sym} 20 260 0 0 {name=l7_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=R0_3 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 420 230 0 0 {name=l8_0 sig_type=std_logic lab=foot0_3}
C {lab_pin.sym} 420 290 0 0 {name=l8_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 260 0 0 {name=T0_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 860 230 0 0 {name=l9_0 sig_type=std_logic lab=emitter0}
C {lab_pin.sym} 820 260 0 1 {name=l9_1 sig_type=std_logic lab=vb0}
C {lab_pin.sym} 860 290 0 0 {name=l9_2 sig_type=std_logic lab=foot0_4}
C {lab_pin.sym} 860 260 0 0 {name=l9_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=R0_4 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 1260 230 0 0 {name=l10_0 sig_type=std_logic lab=foot0_4}
C {lab_pin.sym} 1260 290 0 0 {name=l10_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 260 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1700 230 0 0 {name=l11_0 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1660 260 0 1 {name=l11_1 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1700 290 0 0 {name=l11_2 sig_type=std_logic lab=emitter1}
C {lab_pin.sym} 1700 260 0 0 {name=l11_3 sig_type=std_logic lab=vss}
T {matches XQ0N} 1720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 260 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2120 230 0 0 {name=l12_0 sig_type=std_logic lab=np}
C {lab_pin.sym} 2080 260 0 1 {name=l12_1 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2120 290 0 0 {name=l12_2 sig_type=std_logic lab=emitter1}
C {lab_pin.sym} 2120 260 0 0 {name=l12_3 sig_type=std_logic lab=vss}
T {matches XQ0N} 2140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=T1_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 490 0 0 {name=l13_0 sig_type=std_logic lab=emitter1}
C {lab_pin.sym} -20 520 0 1 {name=l13_1 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 20 550 0 0 {name=l13_2 sig_type=std_logic lab=foot1_1}
C {lab_pin.sym} 20 520 0 0 {name=l13_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 520 0 0 {name=R1_1 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 420 490 0 0 {name=l14_0 sig_type=std_logic lab=foot1_1}
C {lab_pin.sym} 420 550 0 0 {name=l14_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 520 0 0 {name=T1_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 860 490 0 0 {name=l15_0 sig_type=std_logic lab=emitter1}
C {lab_pin.sym} 820 520 0 1 {name=l15_1 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 860 550 0 0 {name=l15_2 sig_type=std_logic lab=foot1_2}
C {lab_pin.sym} 860 520 0 0 {name=l15_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 880 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 520 0 0 {name=R1_2 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 1260 490 0 0 {name=l16_0 sig_type=std_logic lab=foot1_2}
C {lab_pin.sym} 1260 550 0 0 {name=l16_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 1300 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 520 0 0 {name=T1_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1700 490 0 0 {name=l17_0 sig_type=std_logic lab=emitter1}
C {lab_pin.sym} 1660 520 0 1 {name=l17_1 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1700 550 0 0 {name=l17_2 sig_type=std_logic lab=foot1_3}
C {lab_pin.sym} 1700 520 0 0 {name=l17_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 1720 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 520 0 0 {name=R1_3 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 2100 490 0 0 {name=l18_0 sig_type=std_logic lab=foot1_3}
C {lab_pin.sym} 2100 550 0 0 {name=l18_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 2140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=T1_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 750 0 0 {name=l19_0 sig_type=std_logic lab=emitter1}
C {lab_pin.sym} -20 780 0 1 {name=l19_1 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 20 810 0 0 {name=l19_2 sig_type=std_logic lab=foot1_4}
C {lab_pin.sym} 20 780 0 0 {name=l19_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=R1_4 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 420 750 0 0 {name=l20_0 sig_type=std_logic lab=foot1_4}
C {lab_pin.sym} 420 810 0 0 {name=l20_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 460 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 780 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 860 750 0 0 {name=l21_0 sig_type=std_logic lab=nn}
C {lab_pin.sym} 820 780 0 1 {name=l21_1 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 860 810 0 0 {name=l21_2 sig_type=std_logic lab=emitter2}
C {lab_pin.sym} 860 780 0 0 {name=l21_3 sig_type=std_logic lab=vss}
T {matches XQ0N} 880 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 780 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1280 750 0 0 {name=l22_0 sig_type=std_logic lab=np}
C {lab_pin.sym} 1240 780 0 1 {name=l22_1 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1280 810 0 0 {name=l22_2 sig_type=std_logic lab=emitter2}
C {lab_pin.sym} 1280 780 0 0 {name=l22_3 sig_type=std_logic lab=vss}
T {matches XQ0N} 1300 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 780 0 0 {name=T2_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1700 750 0 0 {name=l23_0 sig_type=std_logic lab=emitter2}
C {lab_pin.sym} 1660 780 0 1 {name=l23_1 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1700 810 0 0 {name=l23_2 sig_type=std_logic lab=foot2_1}
C {lab_pin.sym} 1700 780 0 0 {name=l23_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 1720 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=R2_1 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 2100 750 0 0 {name=l24_0 sig_type=std_logic lab=foot2_1}
C {lab_pin.sym} 2100 810 0 0 {name=l24_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 2140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=T2_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 1010 0 0 {name=l25_0 sig_type=std_logic lab=emitter2}
C {lab_pin.sym} -20 1040 0 1 {name=l25_1 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 20 1070 0 0 {name=l25_2 sig_type=std_logic lab=foot2_2}
C {lab_pin.sym} 20 1040 0 0 {name=l25_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1040 0 0 {name=R2_2 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 420 1010 0 0 {name=l26_0 sig_type=std_logic lab=foot2_2}
C {lab_pin.sym} 420 1070 0 0 {name=l26_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 460 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1040 0 0 {name=T2_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 860 1010 0 0 {name=l27_0 sig_type=std_logic lab=emitter2}
C {lab_pin.sym} 820 1040 0 1 {name=l27_1 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 860 1070 0 0 {name=l27_2 sig_type=std_logic lab=foot2_3}
C {lab_pin.sym} 860 1040 0 0 {name=l27_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 880 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1040 0 0 {name=R2_3 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 1260 1010 0 0 {name=l28_0 sig_type=std_logic lab=foot2_3}
C {lab_pin.sym} 1260 1070 0 0 {name=l28_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 1300 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1040 0 0 {name=T2_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1700 1010 0 0 {name=l29_0 sig_type=std_logic lab=emitter2}
C {lab_pin.sym} 1660 1040 0 1 {name=l29_1 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1700 1070 0 0 {name=l29_2 sig_type=std_logic lab=foot2_4}
C {lab_pin.sym} 1700 1040 0 0 {name=l29_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 1720 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1040 0 0 {name=R2_4 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 2100 1010 0 0 {name=l30_0 sig_type=std_logic lab=foot2_4}
C {lab_pin.sym} 2100 1070 0 0 {name=l30_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 2140 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q3N model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 1270 0 0 {name=l31_0 sig_type=std_logic lab=nn}
C {lab_pin.sym} -20 1300 0 1 {name=l31_1 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 20 1330 0 0 {name=l31_2 sig_type=std_logic lab=emitter3}
C {lab_pin.sym} 20 1300 0 0 {name=l31_3 sig_type=std_logic lab=vss}
T {matches XQ0N} 40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1300 0 0 {name=Q3P model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 440 1270 0 0 {name=l32_0 sig_type=std_logic lab=np}
C {lab_pin.sym} 400 1300 0 1 {name=l32_1 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 440 1330 0 0 {name=l32_2 sig_type=std_logic lab=emitter3}
C {lab_pin.sym} 440 1300 0 0 {name=l32_3 sig_type=std_logic lab=vss}
T {matches XQ0N} 460 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1300 0 0 {name=T3_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 860 1270 0 0 {name=l33_0 sig_type=std_logic lab=emitter3}
C {lab_pin.sym} 820 1300 0 1 {name=l33_1 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 860 1330 0 0 {name=l33_2 sig_type=std_logic lab=foot3_1}
C {lab_pin.sym} 860 1300 0 0 {name=l33_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 880 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1300 0 0 {name=R3_1 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 1260 1270 0 0 {name=l34_0 sig_type=std_logic lab=foot3_1}
C {lab_pin.sym} 1260 1330 0 0 {name=l34_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 1300 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1300 0 0 {name=T3_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1700 1270 0 0 {name=l35_0 sig_type=std_logic lab=emitter3}
C {lab_pin.sym} 1660 1300 0 1 {name=l35_1 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 1700 1330 0 0 {name=l35_2 sig_type=std_logic lab=foot3_2}
C {lab_pin.sym} 1700 1300 0 0 {name=l35_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 1720 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1300 0 0 {name=R3_2 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 2100 1270 0 0 {name=l36_0 sig_type=std_logic lab=foot3_2}
C {lab_pin.sym} 2100 1330 0 0 {name=l36_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 2140 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=T3_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 1530 0 0 {name=l37_0 sig_type=std_logic lab=emitter3}
C {lab_pin.sym} -20 1560 0 1 {name=l37_1 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 20 1590 0 0 {name=l37_2 sig_type=std_logic lab=foot3_3}
C {lab_pin.sym} 20 1560 0 0 {name=l37_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 40 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1560 0 0 {name=R3_3 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 420 1530 0 0 {name=l38_0 sig_type=std_logic lab=foot3_3}
C {lab_pin.sym} 420 1590 0 0 {name=l38_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 460 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1560 0 0 {name=T3_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 860 1530 0 0 {name=l39_0 sig_type=std_logic lab=emitter3}
C {lab_pin.sym} 820 1560 0 1 {name=l39_1 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 860 1590 0 0 {name=l39_2 sig_type=std_logic lab=foot3_4}
C {lab_pin.sym} 860 1560 0 0 {name=l39_3 sig_type=std_logic lab=vss}
T {matches XT0_1} 880 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1560 0 0 {name=R3_4 model=rppd spiceprefix=X w=4u l=5u m=1 b=0 body=vss}
C {lab_pin.sym} 1260 1530 0 0 {name=l40_0 sig_type=std_logic lab=foot3_4}
C {lab_pin.sym} 1260 1590 0 0 {name=l40_1 sig_type=std_logic lab=vss}
T {matches XR0_1} 1300 1605 0 0 0.2 0.2 {}
