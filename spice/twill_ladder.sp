* twill-ladder top level
.subckt twill_ladder d5p d5n d4p d4n d3p d3n d2p d2n d1p d1n d0p d0n ckp ckn iref p00 p01 p02 p10 p11 p12 p20 p21 p22 p30 p31 p32 outp outn vcc vss

* clock
xclock ckp ckn kip kin k1p k1n k2p k2n k3p k3n vbn vcc vss clock_tree

* input flops
xin5 d5p d5n kip kin q5p q5n e5p e5n vbn vcc vss input_flop
xin4 d4p d4n kip kin q4p q4n e4p e4n vbn vcc vss input_flop
xin3 d3p d3n kip kin q3p q3n e3p e3n vbn vcc vss input_flop
xin2 d2p d2n kip kin q2p q2n e2p e2n vbn vcc vss input_flop
xin1 d1p d1n kip kin q1p q1n e1p e1n vbn vcc vss input_flop
xin0 d0p d0n kip kin q0p q0n e0p e0n vbn vcc vss input_flop

* column encoder: d5 at the collectors, d4..d0 one follower down
xenc q5p q5n e4p e4n e3p e3n e2p e2n e1p e1n e0p e0n y00p y00n y01p y01n y02p y02n y03p y03n y10p y10n y11p y11n y12p y12n y13p y13n y20p y20n y21p y21n y22p y22n y23p y23n y30p y30n y31p y31n y32p y32n y33p y33n c0p c0n c1p c1n c2p c2n vbn vcc vss encoder

* retiming flops, 7 + 6 + 6 over the three leaves
xrt_s00 y00p y00n k1p k1n s00p s00n vbn vcc vss retime_flop
xrt_s01 y01p y01n k1p k1n s01p s01n vbn vcc vss retime_flop
xrt_s02 y02p y02n k1p k1n s02p s02n vbn vcc vss retime_flop
xrt_s03 y03p y03n k1p k1n s03p s03n vbn vcc vss retime_flop
xrt_s10 y10p y10n k1p k1n s10p s10n vbn vcc vss retime_flop
xrt_s11 y11p y11n k1p k1n s11p s11n vbn vcc vss retime_flop
xrt_s12 y12p y12n k1p k1n s12p s12n vbn vcc vss retime_flop
xrt_s13 y13p y13n k2p k2n s13p s13n vbn vcc vss retime_flop
xrt_s20 y20p y20n k2p k2n s20p s20n vbn vcc vss retime_flop
xrt_s21 y21p y21n k2p k2n s21p s21n vbn vcc vss retime_flop
xrt_s22 y22p y22n k2p k2n s22p s22n vbn vcc vss retime_flop
xrt_s23 y23p y23n k2p k2n s23p s23n vbn vcc vss retime_flop
xrt_s30 y30p y30n k2p k2n s30p s30n vbn vcc vss retime_flop
xrt_s31 y31p y31n k3p k3n s31p s31n vbn vcc vss retime_flop
xrt_s32 y32p y32n k3p k3n s32p s32n vbn vcc vss retime_flop
xrt_s33 y33p y33n k3p k3n s33p s33n vbn vcc vss retime_flop
xrt_s0c c0p c0n k3p k3n s0cp s0cn vbn vcc vss retime_flop
xrt_s1c c1p c1n k3p k3n s1cp s1cn vbn vcc vss retime_flop
xrt_s2c c2p c2n k3p k3n s2cp s2cn vbn vcc vss retime_flop
xhold s3cp s3cn vbn vcc vss carry_hold

* bias and current setting
xbias iref p00 p01 p02 p10 p11 p12 p20 p21 p22 p30 p31 p32 vb0 vb1 vb2 vb3 vbn vcc vss bias

* switch quads and ladders
xcore s0cp s0cn s00p s00n s01p s01n s02p s02n s03p s03n s1cp s1cn s10p s10n s11p s11n s12p s12n s13p s13n s2cp s2cn s20p s20n s21p s21n s22p s22n s23p s23n s3cp s3cn s30p s30n s31p s31n s32p s32n s33p s33n vb0 vb1 vb2 vb3 outp outn vcc vss core
.ends twill_ladder
