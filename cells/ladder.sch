v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 400 100 0 0 {name=p1 lab=n0}
C {iopin.sym} 600 100 0 0 {name=p2 lab=n1}
C {iopin.sym} 800 100 0 0 {name=p3 lab=n2}
C {iopin.sym} 1000 100 0 0 {name=p4 lab=n3}
C {iopin.sym} 60 -260 0 1 {name=p5 lab=vcc}
C {iopin.sym} 60 200 0 1 {name=p6 lab=vss}
T {One side of the R-2R output ladder, 25 ohm rsil units} 40 -400 0 0 0.5 0.5 {}
N 60 -260 800 -260 {}
C {sg13g2_pr/rsil.sym} 200 -190 0 0 {name=R1 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {sg13g2_pr/rsil.sym} 200 -90 0 0 {name=R2 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
N 200 -260 200 -220 {}
N 200 -160 200 -120 {}
C {lab_wire.sym} 200 -140 0 0 {name=l1 sig_type=std_logic lab=end1}
C {sg13g2_pr/rsil.sym} 400 -190 0 0 {name=R3 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {sg13g2_pr/rsil.sym} 400 -90 0 0 {name=R4 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
N 400 -260 400 -220 {}
N 400 -160 400 -120 {}
C {lab_wire.sym} 400 -140 0 0 {name=l2 sig_type=std_logic lab=shunt0}
T {matches XR1} 250 -200 0 0 0.2 0.2 {}
T {matches XR1} 250 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -190 0 0 {name=R5 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {sg13g2_pr/rsil.sym} 600 -90 0 0 {name=R6 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
N 600 -260 600 -220 {}
N 600 -160 600 -120 {}
C {lab_wire.sym} 600 -140 0 0 {name=l3 sig_type=std_logic lab=shunt1}
T {matches XR1} 450 -200 0 0 0.2 0.2 {}
T {matches XR1} 450 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 -190 0 0 {name=R7 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
C {sg13g2_pr/rsil.sym} 800 -90 0 0 {name=R8 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
N 800 -260 800 -220 {}
N 800 -160 800 -120 {}
C {lab_wire.sym} 800 -140 0 0 {name=l4 sig_type=std_logic lab=shunt2}
T {matches XR1} 650 -200 0 0 0.2 0.2 {}
T {matches XR1} 650 -100 0 0 0.2 0.2 {}
T {25 ohm unit, 8 um wide because a shunt
carries 13.6 mA at pin code 7 (2 mA per um)} -300 -230 0 0 0.2 0.2 {}
T {matches XR1} 60 -100 0 0 0.2 0.2 {}
T {end termination} 60 -30 0 0 0.2 0.2 {}
N 200 -60 200 0 {}
N 200 0 400 0 {}
N 400 0 400 -60 {}
N 600 -60 600 0 {}
N 800 -60 800 0 {}
C {sg13g2_pr/rsil.sym} 500 0 3 0 {name=R9 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
N 400 0 470 0 {}
N 530 0 600 0 {}
T {matches XR1} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 0 3 0 {name=R10 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
N 600 0 670 0 {}
N 730 0 800 0 {}
T {matches XR1} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 0 3 0 {name=R11 model=rsil spiceprefix=X w=8u l=27.3u m=1 b=0 body=vss}
N 800 0 870 0 {}
N 930 0 1000 0 {}
T {matches XR1} 860 40 0 0 0.2 0.2 {}
N 400 0 400 100 {}
N 600 0 600 100 {}
N 800 0 800 100 {}
N 1000 0 1000 100 {}
T {resistor bodies only} 90 220 0 0 0.2 0.2 {}
