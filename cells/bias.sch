v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -60 0 0 {name=p1 lab=iref}
C {ipin.sym} 60 420 0 0 {name=p2 lab=p00}
C {ipin.sym} 60 460 0 0 {name=p3 lab=p01}
C {ipin.sym} 60 500 0 0 {name=p4 lab=p02}
C {ipin.sym} 60 540 0 0 {name=p5 lab=p10}
C {ipin.sym} 60 580 0 0 {name=p6 lab=p11}
C {ipin.sym} 60 620 0 0 {name=p7 lab=p12}
C {ipin.sym} 60 660 0 0 {name=p8 lab=p20}
C {ipin.sym} 60 700 0 0 {name=p9 lab=p21}
C {ipin.sym} 60 740 0 0 {name=p10 lab=p22}
C {ipin.sym} 60 780 0 0 {name=p11 lab=p30}
C {ipin.sym} 60 820 0 0 {name=p12 lab=p31}
C {ipin.sym} 60 860 0 0 {name=p13 lab=p32}
C {opin.sym} 7950 420 0 0 {name=p14 lab=vb0}
C {opin.sym} 7950 460 0 0 {name=p15 lab=vb1}
C {opin.sym} 7950 500 0 0 {name=p16 lab=vb2}
C {opin.sym} 7950 540 0 0 {name=p17 lab=vb3}
C {opin.sym} 7950 580 0 0 {name=p18 lab=vbn}
C {iopin.sym} 60 -460 0 1 {name=p19 lab=vcc}
C {iopin.sym} 60 320 0 1 {name=p20 lab=vss}
T {Master mirror, column current references and the CML tail bias line} 40 -600 0 0 0.5 0.5 {}
N 60 -460 7650 -460 {}
N 60 320 7650 320 {}
N 60 420 120 420 {}
C {lab_pin.sym} 120 420 0 1 {name=l1 sig_type=std_logic lab=p00}
N 60 460 120 460 {}
C {lab_pin.sym} 120 460 0 1 {name=l2 sig_type=std_logic lab=p01}
N 60 500 120 500 {}
C {lab_pin.sym} 120 500 0 1 {name=l3 sig_type=std_logic lab=p02}
N 60 540 120 540 {}
C {lab_pin.sym} 120 540 0 1 {name=l4 sig_type=std_logic lab=p10}
N 60 580 120 580 {}
C {lab_pin.sym} 120 580 0 1 {name=l5 sig_type=std_logic lab=p11}
N 60 620 120 620 {}
C {lab_pin.sym} 120 620 0 1 {name=l6 sig_type=std_logic lab=p12}
N 60 660 120 660 {}
C {lab_pin.sym} 120 660 0 1 {name=l7 sig_type=std_logic lab=p20}
N 60 700 120 700 {}
C {lab_pin.sym} 120 700 0 1 {name=l8 sig_type=std_logic lab=p21}
N 60 740 120 740 {}
C {lab_pin.sym} 120 740 0 1 {name=l9 sig_type=std_logic lab=p22}
N 60 780 120 780 {}
C {lab_pin.sym} 120 780 0 1 {name=l10 sig_type=std_logic lab=p30}
N 60 820 120 820 {}
C {lab_pin.sym} 120 820 0 1 {name=l11 sig_type=std_logic lab=p31}
N 60 860 120 860 {}
C {lab_pin.sym} 120 860 0 1 {name=l12 sig_type=std_logic lab=p32}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QM[1..8] model=npn13G2 spiceprefix=X Nx=1}
N 220 0 260 0 {}
C {lab_pin.sym} 260 0 0 1 {name=l13 sig_type=std_logic lab=vss}
N 220 -30 220 -60 {}
N 180 0 160 0 {}
N 160 0 160 -60 {}
C {sg13g2_pr/rppd.sym} 220 100 0 0 {name=RM[1..8] model=rppd spiceprefix=X w=1u l=47.9u m=1 b=0 body=vss}
N 220 30 220 70 {}
C {lab_wire.sym} 220 50 0 0 {name=l14 sig_type=std_logic lab=masterfoot[1..8]}
N 220 130 220 320 {}
T {master, eight 24.1 uA units,
the segments' density} -200 20 0 0 0.2 0.2 {}
T {12.45 kohm, 3.7% over the segments
to make up the base currents lost at tt} -200 120 0 0 0.2 0.2 {}
T {column 0} 450 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 450 0 0 0 {name=QS0_[1..5] model=npn13G2 spiceprefix=X Nx=1}
N 470 0 510 0 {}
C {lab_pin.sym} 510 0 0 1 {name=l15 sig_type=std_logic lab=vss}
N 470 -30 470 -150 {}
N 430 0 410 0 {}
N 410 0 410 -60 {}
C {sg13g2_pr/rppd.sym} 470 100 0 0 {name=RS0_[1..5] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 470 30 470 70 {}
C {lab_wire.sym} 470 50 0 0 {name=l16 sig_type=std_logic lab=segment0_[1..5]}
N 470 130 470 320 {}
C {sg13g2_pr/npn13G2.sym} 650 0 0 0 {name=QS0_6 model=npn13G2 spiceprefix=X Nx=1}
N 670 0 710 0 {}
C {lab_pin.sym} 710 0 0 1 {name=l17 sig_type=std_logic lab=vss}
N 670 -30 670 -150 {}
N 630 0 610 0 {}
N 610 0 610 -60 {}
C {sg13g2_pr/rppd.sym} 670 100 0 0 {name=RS0_6 model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 670 30 670 70 {}
C {lab_wire.sym} 670 50 0 0 {name=l18 sig_type=std_logic lab=segment0_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 200 0 0 {name=NS0_6 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 670 130 670 170 {}
C {lab_wire.sym} 670 150 0 0 {name=l19 sig_type=std_logic lab=leg0_6}
N 670 200 710 200 {}
C {lab_pin.sym} 710 200 0 1 {name=l20 sig_type=std_logic lab=vss}
N 630 200 600 200 {}
C {lab_pin.sym} 600 200 0 0 {name=l21 sig_type=std_logic lab=p00}
N 670 230 670 320 {}
C {sg13g2_pr/npn13G2.sym} 850 0 0 0 {name=QS0_[7..8] model=npn13G2 spiceprefix=X Nx=1}
N 870 0 910 0 {}
C {lab_pin.sym} 910 0 0 1 {name=l22 sig_type=std_logic lab=vss}
N 870 -30 870 -150 {}
N 830 0 810 0 {}
N 810 0 810 -60 {}
C {sg13g2_pr/rppd.sym} 870 100 0 0 {name=RS0_[7..8] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 870 30 870 70 {}
C {lab_wire.sym} 870 50 0 0 {name=l23 sig_type=std_logic lab=segment0_[7..8]}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 200 0 0 {name=NS0_[7..8] model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 870 130 870 170 {}
C {lab_wire.sym} 870 150 0 0 {name=l24 sig_type=std_logic lab=leg0_[7..8]}
N 870 200 910 200 {}
C {lab_pin.sym} 910 200 0 1 {name=l25 sig_type=std_logic lab=vss}
N 830 200 800 200 {}
C {lab_pin.sym} 800 200 0 0 {name=l26 sig_type=std_logic lab=p01}
N 870 230 870 320 {}
C {sg13g2_pr/npn13G2.sym} 1050 0 0 0 {name=QS0_[9..12] model=npn13G2 spiceprefix=X Nx=1}
N 1070 0 1110 0 {}
C {lab_pin.sym} 1110 0 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1070 -30 1070 -150 {}
N 1030 0 1010 0 {}
N 1010 0 1010 -60 {}
C {sg13g2_pr/rppd.sym} 1070 100 0 0 {name=RS0_[9..12] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 1070 30 1070 70 {}
C {lab_wire.sym} 1070 50 0 0 {name=l28 sig_type=std_logic lab=segment0_[9..12]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=NS0_[9..12] model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 1070 130 1070 170 {}
C {lab_wire.sym} 1070 150 0 0 {name=l29 sig_type=std_logic lab=leg0_[9..12]}
N 1070 200 1110 200 {}
C {lab_pin.sym} 1110 200 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1030 200 1000 200 {}
C {lab_pin.sym} 1000 200 0 0 {name=l31 sig_type=std_logic lab=p02}
N 1070 230 1070 320 {}
N 470 -150 1230 -150 {}
C {lab_wire.sym} 550 -150 0 0 {name=l32 sig_type=std_logic lab=mirror0}
T {Segments are 25 uA units mirrored
from the master, 12 kohm for 300 mV
at 25 uA. A switch drops 2 mV at a
1.08 V gate, drain under 1 V} 450 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -300 0 1 {name=P0_0 model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
N 1230 -270 1230 -150 {}
N 1270 -300 1430 -300 {}
N 1350 -300 1350 -240 {}
N 1350 -240 1230 -240 {}
N 1230 -300 1200 -300 {}
N 1200 -300 1200 -345 {}
N 1200 -345 1230 -345 {}
C {sg13g2_pr/rppd.sym} 1230 -390 0 0 {name=RP0_0 model=rppd spiceprefix=X w=4u l=22.84u m=1 b=0 body=vss}
N 1230 -360 1230 -330 {}
N 1230 -420 1230 -460 {}
C {lab_wire.sym} 1230 -350 0 0 {name=l33 sig_type=std_logic lab=source0_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -300 0 0 {name=P0_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
N 1470 -300 1500 -300 {}
N 1500 -300 1500 -345 {}
N 1500 -345 1470 -345 {}
C {sg13g2_pr/rppd.sym} 1470 -390 0 0 {name=RP0_[1..6] model=rppd spiceprefix=X w=4u l=22.84u m=1 b=0 body=vss}
N 1470 -360 1470 -330 {}
N 1470 -420 1470 -460 {}
C {lab_wire.sym} 1470 -350 0 0 {name=l34 sig_type=std_logic lab=source0_[1..6]}
T {1.5 kohm, 0.3 V at 200 uA cuts the
Vt and length mismatch threefold} 850 -440 0 0 0.18 0.18 {}
T {120 um2 input, 1.12 V gate
at 300 uA slow_cold} 850 -330 0 0 0.18 0.18 {}
T {output in six, each a sixth
with its own mismatch draw} 1530 -330 0 0 0.18 0.18 {}
N 1470 -270 1470 -30 {}
N 1530 -200 1850 -200 {}
C {lab_wire.sym} 1560 -200 0 0 {name=l35 sig_type=std_logic lab=vb0}
C {sg13g2_pr/npn13G2.sym} 1650 -100 0 0 {name=QR0_[1..21] model=npn13G2 spiceprefix=X Nx=1}
N 1670 -100 1710 -100 {}
C {lab_pin.sym} 1710 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1670 -200 1670 -130 {}
N 1630 -100 1610 -100 {}
N 1610 -100 1610 -200 {}
C {sg13g2_pr/rppd.sym} 1670 0 0 0 {name=RR0_[1..21] model=rppd spiceprefix=X w=4u l=52.43u m=1 b=0 body=vss}
N 1670 -70 1670 -30 {}
C {lab_wire.sym} 1670 -50 0 0 {name=l37 sig_type=std_logic lab=reference0_[1..21]}
N 1670 30 1670 320 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=C0 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 1800 70 1800 -200 {}
N 1800 130 1800 320 {}
C {lab_pin.sym} 1850 -200 0 1 {name=l38 sig_type=std_logic lab=vb0}
T {21 x 57 uA, the tails' 57.5 uA per Nx.
3.42 kohm is ten tail resistors,
195 mV at 57 uA} 1690 40 0 0 0.18 0.18 {}
T {1.4 pF holds vb0
against tail
collector kicks} 1820 140 0 0 0.18 0.18 {}
T {column 1} 2050 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 2050 0 0 0 {name=QS1_[1..5] model=npn13G2 spiceprefix=X Nx=1}
N 2070 0 2110 0 {}
C {lab_pin.sym} 2110 0 0 1 {name=l39 sig_type=std_logic lab=vss}
N 2070 -30 2070 -150 {}
N 2030 0 2010 0 {}
N 2010 0 2010 -60 {}
C {sg13g2_pr/rppd.sym} 2070 100 0 0 {name=RS1_[1..5] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 2070 30 2070 70 {}
C {lab_wire.sym} 2070 50 0 0 {name=l40 sig_type=std_logic lab=segment1_[1..5]}
N 2070 130 2070 320 {}
C {sg13g2_pr/npn13G2.sym} 2250 0 0 0 {name=QS1_6 model=npn13G2 spiceprefix=X Nx=1}
N 2270 0 2310 0 {}
C {lab_pin.sym} 2310 0 0 1 {name=l41 sig_type=std_logic lab=vss}
N 2270 -30 2270 -150 {}
N 2230 0 2210 0 {}
N 2210 0 2210 -60 {}
C {sg13g2_pr/rppd.sym} 2270 100 0 0 {name=RS1_6 model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 2270 30 2270 70 {}
C {lab_wire.sym} 2270 50 0 0 {name=l42 sig_type=std_logic lab=segment1_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 200 0 0 {name=NS1_6 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 2270 130 2270 170 {}
C {lab_wire.sym} 2270 150 0 0 {name=l43 sig_type=std_logic lab=leg1_6}
N 2270 200 2310 200 {}
C {lab_pin.sym} 2310 200 0 1 {name=l44 sig_type=std_logic lab=vss}
N 2230 200 2200 200 {}
C {lab_pin.sym} 2200 200 0 0 {name=l45 sig_type=std_logic lab=p10}
N 2270 230 2270 320 {}
C {sg13g2_pr/npn13G2.sym} 2450 0 0 0 {name=QS1_[7..8] model=npn13G2 spiceprefix=X Nx=1}
N 2470 0 2510 0 {}
C {lab_pin.sym} 2510 0 0 1 {name=l46 sig_type=std_logic lab=vss}
N 2470 -30 2470 -150 {}
N 2430 0 2410 0 {}
N 2410 0 2410 -60 {}
C {sg13g2_pr/rppd.sym} 2470 100 0 0 {name=RS1_[7..8] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 2470 30 2470 70 {}
C {lab_wire.sym} 2470 50 0 0 {name=l47 sig_type=std_logic lab=segment1_[7..8]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 200 0 0 {name=NS1_[7..8] model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 2470 130 2470 170 {}
C {lab_wire.sym} 2470 150 0 0 {name=l48 sig_type=std_logic lab=leg1_[7..8]}
N 2470 200 2510 200 {}
C {lab_pin.sym} 2510 200 0 1 {name=l49 sig_type=std_logic lab=vss}
N 2430 200 2400 200 {}
C {lab_pin.sym} 2400 200 0 0 {name=l50 sig_type=std_logic lab=p11}
N 2470 230 2470 320 {}
C {sg13g2_pr/npn13G2.sym} 2650 0 0 0 {name=QS1_[9..12] model=npn13G2 spiceprefix=X Nx=1}
N 2670 0 2710 0 {}
C {lab_pin.sym} 2710 0 0 1 {name=l51 sig_type=std_logic lab=vss}
N 2670 -30 2670 -150 {}
N 2630 0 2610 0 {}
N 2610 0 2610 -60 {}
C {sg13g2_pr/rppd.sym} 2670 100 0 0 {name=RS1_[9..12] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 2670 30 2670 70 {}
C {lab_wire.sym} 2670 50 0 0 {name=l52 sig_type=std_logic lab=segment1_[9..12]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 200 0 0 {name=NS1_[9..12] model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 2670 130 2670 170 {}
C {lab_wire.sym} 2670 150 0 0 {name=l53 sig_type=std_logic lab=leg1_[9..12]}
N 2670 200 2710 200 {}
C {lab_pin.sym} 2710 200 0 1 {name=l54 sig_type=std_logic lab=vss}
N 2630 200 2600 200 {}
C {lab_pin.sym} 2600 200 0 0 {name=l55 sig_type=std_logic lab=p12}
N 2670 230 2670 320 {}
N 2070 -150 2830 -150 {}
C {lab_wire.sym} 2150 -150 0 0 {name=l56 sig_type=std_logic lab=mirror1}
T {segments match column 0} 2050 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -300 0 1 {name=P1_0 model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
N 2830 -270 2830 -150 {}
N 2870 -300 3030 -300 {}
N 2950 -300 2950 -240 {}
N 2950 -240 2830 -240 {}
N 2830 -300 2800 -300 {}
N 2800 -300 2800 -345 {}
N 2800 -345 2830 -345 {}
C {sg13g2_pr/rppd.sym} 2830 -390 0 0 {name=RP1_0 model=rppd spiceprefix=X w=4u l=22.84u m=1 b=0 body=vss}
N 2830 -360 2830 -330 {}
N 2830 -420 2830 -460 {}
C {lab_wire.sym} 2830 -350 0 0 {name=l57 sig_type=std_logic lab=source1_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 -300 0 0 {name=P1_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
N 3070 -300 3100 -300 {}
N 3100 -300 3100 -345 {}
N 3100 -345 3070 -345 {}
C {sg13g2_pr/rppd.sym} 3070 -390 0 0 {name=RP1_[1..6] model=rppd spiceprefix=X w=4u l=22.84u m=1 b=0 body=vss}
N 3070 -360 3070 -330 {}
N 3070 -420 3070 -460 {}
C {lab_wire.sym} 3070 -350 0 0 {name=l58 sig_type=std_logic lab=source1_[1..6]}
T {mirror matches column 0} 2450 -330 0 0 0.18 0.18 {}
N 3070 -270 3070 -30 {}
N 3130 -200 3450 -200 {}
C {lab_wire.sym} 3160 -200 0 0 {name=l59 sig_type=std_logic lab=vb1}
C {sg13g2_pr/npn13G2.sym} 3250 -100 0 0 {name=QR1_[1..21] model=npn13G2 spiceprefix=X Nx=1}
N 3270 -100 3310 -100 {}
C {lab_pin.sym} 3310 -100 0 1 {name=l60 sig_type=std_logic lab=vss}
N 3270 -200 3270 -130 {}
N 3230 -100 3210 -100 {}
N 3210 -100 3210 -200 {}
C {sg13g2_pr/rppd.sym} 3270 0 0 0 {name=RR1_[1..21] model=rppd spiceprefix=X w=4u l=52.43u m=1 b=0 body=vss}
N 3270 -70 3270 -30 {}
C {lab_wire.sym} 3270 -50 0 0 {name=l61 sig_type=std_logic lab=reference1_[1..21]}
N 3270 30 3270 320 {}
C {sg13g2_pr/cap_cmim.sym} 3400 100 0 0 {name=C1 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 3400 70 3400 -200 {}
N 3400 130 3400 320 {}
C {lab_pin.sym} 3450 -200 0 1 {name=l62 sig_type=std_logic lab=vb1}
T {reference and capacitor
match column 0} 3290 40 0 0 0.18 0.18 {}
T {column 2} 3650 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 3650 0 0 0 {name=QS2_[1..5] model=npn13G2 spiceprefix=X Nx=1}
N 3670 0 3710 0 {}
C {lab_pin.sym} 3710 0 0 1 {name=l63 sig_type=std_logic lab=vss}
N 3670 -30 3670 -150 {}
N 3630 0 3610 0 {}
N 3610 0 3610 -60 {}
C {sg13g2_pr/rppd.sym} 3670 100 0 0 {name=RS2_[1..5] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 3670 30 3670 70 {}
C {lab_wire.sym} 3670 50 0 0 {name=l64 sig_type=std_logic lab=segment2_[1..5]}
N 3670 130 3670 320 {}
C {sg13g2_pr/npn13G2.sym} 3850 0 0 0 {name=QS2_6 model=npn13G2 spiceprefix=X Nx=1}
N 3870 0 3910 0 {}
C {lab_pin.sym} 3910 0 0 1 {name=l65 sig_type=std_logic lab=vss}
N 3870 -30 3870 -150 {}
N 3830 0 3810 0 {}
N 3810 0 3810 -60 {}
C {sg13g2_pr/rppd.sym} 3870 100 0 0 {name=RS2_6 model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 3870 30 3870 70 {}
C {lab_wire.sym} 3870 50 0 0 {name=l66 sig_type=std_logic lab=segment2_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 200 0 0 {name=NS2_6 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 3870 130 3870 170 {}
C {lab_wire.sym} 3870 150 0 0 {name=l67 sig_type=std_logic lab=leg2_6}
N 3870 200 3910 200 {}
C {lab_pin.sym} 3910 200 0 1 {name=l68 sig_type=std_logic lab=vss}
N 3830 200 3800 200 {}
C {lab_pin.sym} 3800 200 0 0 {name=l69 sig_type=std_logic lab=p20}
N 3870 230 3870 320 {}
C {sg13g2_pr/npn13G2.sym} 4050 0 0 0 {name=QS2_[7..8] model=npn13G2 spiceprefix=X Nx=1}
N 4070 0 4110 0 {}
C {lab_pin.sym} 4110 0 0 1 {name=l70 sig_type=std_logic lab=vss}
N 4070 -30 4070 -150 {}
N 4030 0 4010 0 {}
N 4010 0 4010 -60 {}
C {sg13g2_pr/rppd.sym} 4070 100 0 0 {name=RS2_[7..8] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 4070 30 4070 70 {}
C {lab_wire.sym} 4070 50 0 0 {name=l71 sig_type=std_logic lab=segment2_[7..8]}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 200 0 0 {name=NS2_[7..8] model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 4070 130 4070 170 {}
C {lab_wire.sym} 4070 150 0 0 {name=l72 sig_type=std_logic lab=leg2_[7..8]}
N 4070 200 4110 200 {}
C {lab_pin.sym} 4110 200 0 1 {name=l73 sig_type=std_logic lab=vss}
N 4030 200 4000 200 {}
C {lab_pin.sym} 4000 200 0 0 {name=l74 sig_type=std_logic lab=p21}
N 4070 230 4070 320 {}
C {sg13g2_pr/npn13G2.sym} 4250 0 0 0 {name=QS2_[9..12] model=npn13G2 spiceprefix=X Nx=1}
N 4270 0 4310 0 {}
C {lab_pin.sym} 4310 0 0 1 {name=l75 sig_type=std_logic lab=vss}
N 4270 -30 4270 -150 {}
N 4230 0 4210 0 {}
N 4210 0 4210 -60 {}
C {sg13g2_pr/rppd.sym} 4270 100 0 0 {name=RS2_[9..12] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 4270 30 4270 70 {}
C {lab_wire.sym} 4270 50 0 0 {name=l76 sig_type=std_logic lab=segment2_[9..12]}
C {sg13g2_pr/sg13_lv_nmos.sym} 4250 200 0 0 {name=NS2_[9..12] model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 4270 130 4270 170 {}
C {lab_wire.sym} 4270 150 0 0 {name=l77 sig_type=std_logic lab=leg2_[9..12]}
N 4270 200 4310 200 {}
C {lab_pin.sym} 4310 200 0 1 {name=l78 sig_type=std_logic lab=vss}
N 4230 200 4200 200 {}
C {lab_pin.sym} 4200 200 0 0 {name=l79 sig_type=std_logic lab=p22}
N 4270 230 4270 320 {}
N 3670 -150 4430 -150 {}
C {lab_wire.sym} 3750 -150 0 0 {name=l80 sig_type=std_logic lab=mirror2}
T {segments match column 0} 3650 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4450 -300 0 1 {name=P2_0 model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
N 4430 -270 4430 -150 {}
N 4470 -300 4630 -300 {}
N 4550 -300 4550 -240 {}
N 4550 -240 4430 -240 {}
N 4430 -300 4400 -300 {}
N 4400 -300 4400 -345 {}
N 4400 -345 4430 -345 {}
C {sg13g2_pr/rppd.sym} 4430 -390 0 0 {name=RP2_0 model=rppd spiceprefix=X w=4u l=22.84u m=1 b=0 body=vss}
N 4430 -360 4430 -330 {}
N 4430 -420 4430 -460 {}
C {lab_wire.sym} 4430 -350 0 0 {name=l81 sig_type=std_logic lab=source2_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 4650 -300 0 0 {name=P2_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
N 4670 -300 4700 -300 {}
N 4700 -300 4700 -345 {}
N 4700 -345 4670 -345 {}
C {sg13g2_pr/rppd.sym} 4670 -390 0 0 {name=RP2_[1..6] model=rppd spiceprefix=X w=4u l=22.84u m=1 b=0 body=vss}
N 4670 -360 4670 -330 {}
N 4670 -420 4670 -460 {}
C {lab_wire.sym} 4670 -350 0 0 {name=l82 sig_type=std_logic lab=source2_[1..6]}
T {mirror matches column 0} 4050 -330 0 0 0.18 0.18 {}
N 4670 -270 4670 -30 {}
N 4730 -200 5050 -200 {}
C {lab_wire.sym} 4760 -200 0 0 {name=l83 sig_type=std_logic lab=vb2}
C {sg13g2_pr/npn13G2.sym} 4850 -100 0 0 {name=QR2_[1..21] model=npn13G2 spiceprefix=X Nx=1}
N 4870 -100 4910 -100 {}
C {lab_pin.sym} 4910 -100 0 1 {name=l84 sig_type=std_logic lab=vss}
N 4870 -200 4870 -130 {}
N 4830 -100 4810 -100 {}
N 4810 -100 4810 -200 {}
C {sg13g2_pr/rppd.sym} 4870 0 0 0 {name=RR2_[1..21] model=rppd spiceprefix=X w=4u l=52.43u m=1 b=0 body=vss}
N 4870 -70 4870 -30 {}
C {lab_wire.sym} 4870 -50 0 0 {name=l85 sig_type=std_logic lab=reference2_[1..21]}
N 4870 30 4870 320 {}
C {sg13g2_pr/cap_cmim.sym} 5000 100 0 0 {name=C2 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 5000 70 5000 -200 {}
N 5000 130 5000 320 {}
C {lab_pin.sym} 5050 -200 0 1 {name=l86 sig_type=std_logic lab=vb2}
T {reference and capacitor
match column 0} 4890 40 0 0 0.18 0.18 {}
T {column 3} 5250 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 5250 0 0 0 {name=QS3_[1..5] model=npn13G2 spiceprefix=X Nx=1}
N 5270 0 5310 0 {}
C {lab_pin.sym} 5310 0 0 1 {name=l87 sig_type=std_logic lab=vss}
N 5270 -30 5270 -150 {}
N 5230 0 5210 0 {}
N 5210 0 5210 -60 {}
C {sg13g2_pr/rppd.sym} 5270 100 0 0 {name=RS3_[1..5] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 5270 30 5270 70 {}
C {lab_wire.sym} 5270 50 0 0 {name=l88 sig_type=std_logic lab=segment3_[1..5]}
N 5270 130 5270 320 {}
C {sg13g2_pr/npn13G2.sym} 5450 0 0 0 {name=QS3_6 model=npn13G2 spiceprefix=X Nx=1}
N 5470 0 5510 0 {}
C {lab_pin.sym} 5510 0 0 1 {name=l89 sig_type=std_logic lab=vss}
N 5470 -30 5470 -150 {}
N 5430 0 5410 0 {}
N 5410 0 5410 -60 {}
C {sg13g2_pr/rppd.sym} 5470 100 0 0 {name=RS3_6 model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 5470 30 5470 70 {}
C {lab_wire.sym} 5470 50 0 0 {name=l90 sig_type=std_logic lab=segment3_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 200 0 0 {name=NS3_6 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 5470 130 5470 170 {}
C {lab_wire.sym} 5470 150 0 0 {name=l91 sig_type=std_logic lab=leg3_6}
N 5470 200 5510 200 {}
C {lab_pin.sym} 5510 200 0 1 {name=l92 sig_type=std_logic lab=vss}
N 5430 200 5400 200 {}
C {lab_pin.sym} 5400 200 0 0 {name=l93 sig_type=std_logic lab=p30}
N 5470 230 5470 320 {}
C {sg13g2_pr/npn13G2.sym} 5650 0 0 0 {name=QS3_[7..8] model=npn13G2 spiceprefix=X Nx=1}
N 5670 0 5710 0 {}
C {lab_pin.sym} 5710 0 0 1 {name=l94 sig_type=std_logic lab=vss}
N 5670 -30 5670 -150 {}
N 5630 0 5610 0 {}
N 5610 0 5610 -60 {}
C {sg13g2_pr/rppd.sym} 5670 100 0 0 {name=RS3_[7..8] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 5670 30 5670 70 {}
C {lab_wire.sym} 5670 50 0 0 {name=l95 sig_type=std_logic lab=segment3_[7..8]}
C {sg13g2_pr/sg13_lv_nmos.sym} 5650 200 0 0 {name=NS3_[7..8] model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 5670 130 5670 170 {}
C {lab_wire.sym} 5670 150 0 0 {name=l96 sig_type=std_logic lab=leg3_[7..8]}
N 5670 200 5710 200 {}
C {lab_pin.sym} 5710 200 0 1 {name=l97 sig_type=std_logic lab=vss}
N 5630 200 5600 200 {}
C {lab_pin.sym} 5600 200 0 0 {name=l98 sig_type=std_logic lab=p31}
N 5670 230 5670 320 {}
C {sg13g2_pr/npn13G2.sym} 5850 0 0 0 {name=QS3_[9..12] model=npn13G2 spiceprefix=X Nx=1}
N 5870 0 5910 0 {}
C {lab_pin.sym} 5910 0 0 1 {name=l99 sig_type=std_logic lab=vss}
N 5870 -30 5870 -150 {}
N 5830 0 5810 0 {}
N 5810 0 5810 -60 {}
C {sg13g2_pr/rppd.sym} 5870 100 0 0 {name=RS3_[9..12] model=rppd spiceprefix=X w=1u l=46.2u m=1 b=0 body=vss}
N 5870 30 5870 70 {}
C {lab_wire.sym} 5870 50 0 0 {name=l100 sig_type=std_logic lab=segment3_[9..12]}
C {sg13g2_pr/sg13_lv_nmos.sym} 5850 200 0 0 {name=NS3_[9..12] model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
N 5870 130 5870 170 {}
C {lab_wire.sym} 5870 150 0 0 {name=l101 sig_type=std_logic lab=leg3_[9..12]}
N 5870 200 5910 200 {}
C {lab_pin.sym} 5910 200 0 1 {name=l102 sig_type=std_logic lab=vss}
N 5830 200 5800 200 {}
C {lab_pin.sym} 5800 200 0 0 {name=l103 sig_type=std_logic lab=p32}
N 5870 230 5870 320 {}
N 5270 -150 6030 -150 {}
C {lab_wire.sym} 5350 -150 0 0 {name=l104 sig_type=std_logic lab=mirror3}
T {segments match column 0} 5250 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6050 -300 0 1 {name=P3_0 model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
N 6030 -270 6030 -150 {}
N 6070 -300 6230 -300 {}
N 6150 -300 6150 -240 {}
N 6150 -240 6030 -240 {}
N 6030 -300 6000 -300 {}
N 6000 -300 6000 -345 {}
N 6000 -345 6030 -345 {}
C {sg13g2_pr/rppd.sym} 6030 -390 0 0 {name=RP3_0 model=rppd spiceprefix=X w=4u l=22.84u m=1 b=0 body=vss}
N 6030 -360 6030 -330 {}
N 6030 -420 6030 -460 {}
C {lab_wire.sym} 6030 -350 0 0 {name=l105 sig_type=std_logic lab=source3_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 6250 -300 0 0 {name=P3_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=1u ng=12 m=1}
N 6270 -300 6300 -300 {}
N 6300 -300 6300 -345 {}
N 6300 -345 6270 -345 {}
C {sg13g2_pr/rppd.sym} 6270 -390 0 0 {name=RP3_[1..6] model=rppd spiceprefix=X w=4u l=22.84u m=1 b=0 body=vss}
N 6270 -360 6270 -330 {}
N 6270 -420 6270 -460 {}
C {lab_wire.sym} 6270 -350 0 0 {name=l106 sig_type=std_logic lab=source3_[1..6]}
T {mirror matches column 0} 5650 -330 0 0 0.18 0.18 {}
N 6270 -270 6270 -30 {}
N 6330 -200 6650 -200 {}
C {lab_wire.sym} 6360 -200 0 0 {name=l107 sig_type=std_logic lab=vb3}
C {sg13g2_pr/npn13G2.sym} 6450 -100 0 0 {name=QR3_[1..21] model=npn13G2 spiceprefix=X Nx=1}
N 6470 -100 6510 -100 {}
C {lab_pin.sym} 6510 -100 0 1 {name=l108 sig_type=std_logic lab=vss}
N 6470 -200 6470 -130 {}
N 6430 -100 6410 -100 {}
N 6410 -100 6410 -200 {}
C {sg13g2_pr/rppd.sym} 6470 0 0 0 {name=RR3_[1..21] model=rppd spiceprefix=X w=4u l=52.43u m=1 b=0 body=vss}
N 6470 -70 6470 -30 {}
C {lab_wire.sym} 6470 -50 0 0 {name=l109 sig_type=std_logic lab=reference3_[1..21]}
N 6470 30 6470 320 {}
C {sg13g2_pr/cap_cmim.sym} 6600 100 0 0 {name=C3 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 6600 70 6600 -200 {}
N 6600 130 6600 320 {}
C {lab_pin.sym} 6650 -200 0 1 {name=l110 sig_type=std_logic lab=vb3}
T {reference and capacitor
match column 0} 6490 40 0 0 0.18 0.18 {}
T {CML tail bias} 7150 -560 0 0 0.4 0.4 {}
N 60 -60 7210 -60 {}
C {sg13g2_pr/npn13G2.sym} 7250 0 0 0 {name=QV[1..2] model=npn13G2 spiceprefix=X Nx=4}
N 7270 0 7310 0 {}
C {lab_pin.sym} 7310 0 0 1 {name=l111 sig_type=std_logic lab=vss}
N 7230 0 7210 0 {}
N 7210 0 7210 -60 {}
C {sg13g2_pr/rppd.sym} 7270 100 0 0 {name=RV[1..2] model=rppd spiceprefix=X w=1u l=11.76u m=1 b=0 body=vss}
N 7270 30 7270 70 {}
C {lab_wire.sym} 7270 50 0 0 {name=l112 sig_type=std_logic lab=tailfoot[1..2]}
N 7270 130 7270 320 {}
T {100 uA at the master's density.
3.11 kohm, a quarter of the
master's resistor} 7000 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7290 -300 0 1 {name=PV0 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
N 7270 -330 7270 -460 {}
N 7270 -300 7240 -300 {}
N 7240 -300 7240 -345 {}
N 7240 -345 7270 -345 {}
N 7270 -270 7270 -30 {}
C {lab_wire.sym} 7270 -150 0 0 {name=l113 sig_type=std_logic lab=tailmirror}
N 7310 -300 7490 -300 {}
N 7390 -300 7390 -240 {}
N 7390 -240 7270 -240 {}
T {200 uA at 1.3 V gate} 7000 -330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7510 -300 0 0 {name=PV1 model=sg13_hv_pmos spiceprefix=X w=40u l=1u ng=4 m=1}
N 7530 -330 7530 -460 {}
N 7530 -300 7560 -300 {}
N 7560 -300 7560 -345 {}
N 7560 -345 7530 -345 {}
T {matches XPV0} 7590 -330 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 7530 -200 0 0 {name=RV3 model=rppd spiceprefix=X w=1u l=5.5u m=1 b=0 body=vss}
N 7530 -270 7530 -230 {}
C {lab_wire.sym} 7530 -250 0 0 {name=l114 sig_type=std_logic lab=vbnfeed}
T {1.5 kohm, 0.3 V keeps the PMOS drain-bulk
voltage under 1.6 V at fast_cold} 7630 -230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7510 0 0 0 {name=NV model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=2}
N 7530 -170 7530 -30 {}
N 7490 0 7470 0 {}
N 7470 0 7470 -80 {}
N 7470 -80 7530 -80 {}
N 7530 0 7590 0 {}
C {lab_pin.sym} 7590 0 0 1 {name=l115 sig_type=std_logic lab=vss}
N 7530 30 7530 320 {}
T {two 100 uA units define vbn} 7610 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 7650 100 0 0 {name=CV model=cap_cmim spiceprefix=X w=30u l=30u m=1}
N 7530 -100 7750 -100 {}
N 7650 70 7650 -100 {}
N 7650 130 7650 320 {}
T {1.4 pF holds vbn
against tail drain kicks} 7670 140 0 0 0.18 0.18 {}
C {lab_pin.sym} 7750 -100 0 1 {name=l116 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 7890 420 0 0 {name=l117 sig_type=std_logic lab=vb0}
N 7890 420 7950 420 {}
C {lab_pin.sym} 7890 460 0 0 {name=l118 sig_type=std_logic lab=vb1}
N 7890 460 7950 460 {}
C {lab_pin.sym} 7890 500 0 0 {name=l119 sig_type=std_logic lab=vb2}
N 7890 500 7950 500 {}
C {lab_pin.sym} 7890 540 0 0 {name=l120 sig_type=std_logic lab=vb3}
N 7890 540 7950 540 {}
C {lab_pin.sym} 7890 580 0 0 {name=l121 sig_type=std_logic lab=vbn}
N 7890 580 7950 580 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 0 0 0 {name=PC0_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=0.6u ng=12 m=1}
N 1470 0 1500 0 {}
N 1500 0 1500 -45 {}
N 1500 -45 1470 -45 {}
C {lab_wire.sym} 1470 -120 0 0 {name=l122 sig_type=std_logic lab=cascode0_[1..6]}
N 1430 0 1390 0 {}
C {lab_pin.sym} 1390 0 0 0 {name=l123 sig_type=std_logic lab=segment0_1}
N 1470 30 1470 60 {}
N 1470 60 1530 60 {}
N 1530 60 1530 -200 {}
T {cascodes, each bulk at its own source.
The gate on a segment foot (0.3 V) keeps
Vdb at most 1.46 V at ff, 85 C, 2.625 V.
0.6 um leaves the mirror output 0.52 V
at slow_cold, pin code 7} 1250 90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 0 0 0 {name=PC1_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=0.6u ng=12 m=1}
N 3070 0 3100 0 {}
N 3100 0 3100 -45 {}
N 3100 -45 3070 -45 {}
C {lab_wire.sym} 3070 -120 0 0 {name=l124 sig_type=std_logic lab=cascode1_[1..6]}
N 3030 0 2990 0 {}
C {lab_pin.sym} 2990 0 0 0 {name=l125 sig_type=std_logic lab=segment1_1}
N 3070 30 3070 60 {}
N 3070 60 3130 60 {}
N 3130 60 3130 -200 {}
T {cascodes match column 0} 2850 90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4650 0 0 0 {name=PC2_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=0.6u ng=12 m=1}
N 4670 0 4700 0 {}
N 4700 0 4700 -45 {}
N 4700 -45 4670 -45 {}
C {lab_wire.sym} 4670 -120 0 0 {name=l126 sig_type=std_logic lab=cascode2_[1..6]}
N 4630 0 4590 0 {}
C {lab_pin.sym} 4590 0 0 0 {name=l127 sig_type=std_logic lab=segment2_1}
N 4670 30 4670 60 {}
N 4670 60 4730 60 {}
N 4730 60 4730 -200 {}
T {cascodes match column 0} 4450 90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6250 0 0 0 {name=PC3_[1..6] model=sg13_hv_pmos spiceprefix=X w=120u l=0.6u ng=12 m=1}
N 6270 0 6300 0 {}
N 6300 0 6300 -45 {}
N 6300 -45 6270 -45 {}
C {lab_wire.sym} 6270 -120 0 0 {name=l128 sig_type=std_logic lab=cascode3_[1..6]}
N 6230 0 6190 0 {}
C {lab_pin.sym} 6190 0 0 0 {name=l129 sig_type=std_logic lab=segment3_1}
N 6270 30 6270 60 {}
N 6270 60 6330 60 {}
N 6330 60 6330 -200 {}
T {cascodes match column 0} 6050 90 0 0 0.18 0.18 {}
