v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 0 0 0 {name=p1 lab=ap}
C {ipin.sym} 100 50 0 0 {name=p2 lab=an}
C {ipin.sym} 100 220 0 0 {name=p3 lab=bp}
C {ipin.sym} 100 270 0 0 {name=p4 lab=bn}
C {opin.sym} 1300 -100 0 0 {name=p5 lab=yp}
C {opin.sym} 1300 -70 0 0 {name=p6 lab=yn}
C {ipin.sym} 100 400 0 0 {name=p7 lab=vbn}
C {iopin.sym} 100 -240 0 1 {name=p8 lab=vcc}
C {iopin.sym} 100 480 0 1 {name=p9 lab=vss}
T {CML OR gate, y = a or b} 40 -380 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 800 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 520 0 560 0 {}
C {lab_pin.sym} 560 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N 780 0 740 0 {}
C {lab_pin.sym} 740 0 0 0 {name=l2 sig_type=std_logic lab=vss}
T {1.6 mA peak, under the
3 mA stripe limit} 250 8 0 0 0.2 0.2 {}
T {matches XQ1} 840 -40 0 0 0.2 0.2 {}
N 520 30 520 80 {}
N 520 80 780 80 {}
N 780 80 780 30 {}
C {lab_wire.sym} 560 80 0 0 {name=l3 sig_type=std_logic lab=upper}
C {sg13g2_pr/npn13G2.sym} 250 220 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 670 220 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 250 110 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
N 650 80 650 190 {}
N 270 140 270 190 {}
C {lab_wire.sym} 270 160 0 0 {name=l4 sig_type=std_logic lab=bypass}
N 270 80 270 -70 {}
T {Q5 stands in for the upper pair on the b path.
Without it Q3 would see VCC - tail, about 1.8 V
at slow_cold and over the 1.6 V vce_max.
Q5 carries the 1.6 mA of XQ3, base on vcc} -250 60 0 0 0.2 0.2 {}
T {1.6 mA peak, under the
3 mA stripe limit} 20 228 0 0 0.2 0.2 {}
T {matches XQ3} 710 180 0 0 0.2 0.2 {}
N 230 110 200 110 {}
C {lab_pin.sym} 200 110 0 0 {name=l5 sig_type=std_logic lab=vcc}
N 270 220 310 220 {}
C {lab_pin.sym} 310 220 0 1 {name=l6 sig_type=std_logic lab=vss}
N 650 220 610 220 {}
C {lab_pin.sym} 610 220 0 0 {name=l7 sig_type=std_logic lab=vss}
N 270 110 310 110 {}
C {lab_pin.sym} 310 110 0 1 {name=l8 sig_type=std_logic lab=vss}
N 270 250 270 320 {}
N 270 320 650 320 {}
N 650 320 650 250 {}
C {lab_wire.sym} 320 320 0 0 {name=l9 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 400 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=16}
T {1.6 mA tail for a fan-out of 9} 480 355 0 0 0.2 0.2 {}
N 460 320 460 370 {}
N 460 400 520 400 {}
C {lab_pin.sym} 520 400 0 1 {name=l10 sig_type=std_logic lab=vss}
N 100 400 420 400 {}
N 100 480 460 480 {}
N 460 480 460 430 {}
C {sg13g2_pr/rppd.sym} 520 -160 0 0 {name=R2 model=rppd spiceprefix=X w=1.6u l=0.8u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 780 -160 0 0 {name=R1 model=rppd spiceprefix=X w=1.6u l=0.8u m=1 b=0 body=vss}
T {matches XR1} 360 -170 0 0 0.2 0.2 {}
T {R1: 173 ohm sets 0.27 V at 1.6 mA,
1 mA per um of width} 1000 -210 0 0 0.2 0.2 {}
N 100 -240 780 -240 {}
N 780 -240 780 -190 {}
N 520 -190 520 -240 {}
N 520 -130 520 -30 {}
N 780 -130 780 -30 {}
N 780 -100 1300 -100 {}
N 270 -70 520 -70 {}
N 520 -70 1300 -70 {}
N 100 0 480 0 {}
N 100 50 860 50 {}
N 860 50 860 0 {}
N 860 0 820 0 {}
N 100 220 230 220 {}
N 100 270 730 270 {}
N 730 270 730 220 {}
N 730 220 690 220 {}
