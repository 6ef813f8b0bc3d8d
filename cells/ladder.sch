v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder: drawn by scripts/draw_schematic.py from cells/ladder.net} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=n0}
C {iopin.sym} -200 40 0 0 {name=p2 lab=n1}
C {iopin.sym} -200 80 0 0 {name=p3 lab=n2}
C {iopin.sym} -200 120 0 0 {name=p4 lab=n3}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vcc}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l1_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l1_1 sig_type=std_logic lab=end1}
T {25 ohm unit; 8 um wide because a shunt carries 13.6 mA at pin code 7, 2 mA per um} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 420 0 0 0 {name=R2 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l2_0 sig_type=std_logic lab=end1}
C {lab_pin.sym} 420 30 0 0 {name=l2_1 sig_type=std_logic lab=n0}
T {matches XR1} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 0 0 0 {name=R3 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {lab_pin.sym} 840 -30 0 0 {name=l3_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 30 0 0 {name=l3_1 sig_type=std_logic lab=shunt0}
T {matches XR1} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1260 0 0 0 {name=R4 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {lab_pin.sym} 1260 -30 0 0 {name=l4_0 sig_type=std_logic lab=shunt0}
C {lab_pin.sym} 1260 30 0 0 {name=l4_1 sig_type=std_logic lab=n0}
T {matches XR1} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1680 0 0 0 {name=R5 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {lab_pin.sym} 1680 -30 0 0 {name=l5_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1680 30 0 0 {name=l5_1 sig_type=std_logic lab=shunt1}
T {matches XR1} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 0 0 0 {name=R6 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {lab_pin.sym} 2100 -30 0 0 {name=l6_0 sig_type=std_logic lab=shunt1}
C {lab_pin.sym} 2100 30 0 0 {name=l6_1 sig_type=std_logic lab=n1}
T {matches XR1} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 260 0 0 {name=R7 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {lab_pin.sym} 0 230 0 0 {name=l7_0 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 290 0 0 {name=l7_1 sig_type=std_logic lab=shunt2}
T {matches XR1} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 420 260 0 0 {name=R8 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {lab_pin.sym} 420 230 0 0 {name=l8_0 sig_type=std_logic lab=shunt2}
C {lab_pin.sym} 420 290 0 0 {name=l8_1 sig_type=std_logic lab=n2}
T {matches XR1} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 260 0 0 {name=R9 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {lab_pin.sym} 840 230 0 0 {name=l9_0 sig_type=std_logic lab=n0}
C {lab_pin.sym} 840 290 0 0 {name=l9_1 sig_type=std_logic lab=n1}
T {matches XR1} 880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1260 260 0 0 {name=R10 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {lab_pin.sym} 1260 230 0 0 {name=l10_0 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1260 290 0 0 {name=l10_1 sig_type=std_logic lab=n2}
T {matches XR1} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1680 260 0 0 {name=R11 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {lab_pin.sym} 1680 230 0 0 {name=l11_0 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1680 290 0 0 {name=l11_1 sig_type=std_logic lab=n3}
T {matches XR1} 1720 305 0 0 0.2 0.2 {}
