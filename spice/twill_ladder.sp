* twill-ladder top level
.subckt twill_ladder d5p d5n d4p d4n d3p d3n d2p d2n d1p d1n d0p d0n ckp ckn iref p00 p01 p02 p10 p11 p12 p20 p21 p22 p30 p31 p32 tap0 tap1 tap2 outp outn vcc vss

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

* retiming flops, columns 0 and 1 on the left leaf, 2 and 3 on the right, the carries and tap flops on the third
xrt_s00 y00p y00n k1p k1n q00p q00n s00p s00n vbn vcc vss retime_flop
xrt_s01 y01p y01n k1p k1n q01p q01n s01p s01n vbn vcc vss retime_flop
xrt_s02 y02p y02n k1p k1n q02p q02n s02p s02n vbn vcc vss retime_flop
xrt_s03 y03p y03n k1p k1n q03p q03n s03p s03n vbn vcc vss retime_flop
xrt_s10 y10p y10n k1p k1n q10p q10n s10p s10n vbn vcc vss retime_flop
xrt_s11 y11p y11n k1p k1n q11p q11n s11p s11n vbn vcc vss retime_flop
xrt_s12 y12p y12n k1p k1n q12p q12n s12p s12n vbn vcc vss retime_flop
xrt_s13 y13p y13n k1p k1n q13p q13n s13p s13n vbn vcc vss retime_flop
xrt_s20 y20p y20n k2p k2n q20p q20n s20p s20n vbn vcc vss retime_flop
xrt_s21 y21p y21n k2p k2n q21p q21n s21p s21n vbn vcc vss retime_flop
xrt_s22 y22p y22n k2p k2n q22p q22n s22p s22n vbn vcc vss retime_flop
xrt_s23 y23p y23n k2p k2n q23p q23n s23p s23n vbn vcc vss retime_flop
xrt_s30 y30p y30n k2p k2n q30p q30n s30p s30n vbn vcc vss retime_flop
xrt_s31 y31p y31n k2p k2n q31p q31n s31p s31n vbn vcc vss retime_flop
xrt_s32 y32p y32n k2p k2n q32p q32n s32p s32n vbn vcc vss retime_flop
xrt_s33 y33p y33n k2p k2n q33p q33n s33p s33n vbn vcc vss retime_flop
xrt_s0c c0p c0n k3p k3n q0cp q0cn s0cp s0cn vbn vcc vss retime_flop
xrt_s1c c1p c1n k3p k3n q1cp q1cn s1cp s1cn vbn vcc vss retime_flop
xrt_s2c c2p c2n k3p k3n q2cp q2cn s2cp s2cn vbn vcc vss retime_flop
xhold s3cp s3cn vbn vcc vss carry_hold

* tap flops beside the carry flops on their leaf, one more clock on t1..t3
xtf1 q0cp q0cn k3p k3n ts1p ts1n vbn vcc vss tap_flop
xtf2 q1cp q1cn k3p k3n ts2p ts2n vbn vcc vss tap_flop
xtf3 q2cp q2cn k3p k3n ts3p ts3n vbn vcc vss tap_flop

* bias and current setting
xbias iref p00 p01 p02 p10 p11 p12 p20 p21 p22 p30 p31 p32 vb0 vb1 vb2 vb3 vbn vcc vss bias
xtapref iref vbt vcc vss tap_reference

* tap tails beside the tap quad
xtail1 te1 vbt tap0 tap1 tap2 vss tap_tail
xtail2 te2 vbt tap0 tap1 tap2 vss tap_tail
xtail3 te3 vbt tap0 tap1 tap2 vss tap_tail

* switch quads and ladders
xcore s0cp s0cn s00p s00n s01p s01n s02p s02n s03p s03n s1cp s1cn s10p s10n s11p s11n s12p s12n s13p s13n s2cp s2cn s20p s20n s21p s21n s22p s22n s23p s23n s3cp s3cn s30p s30n s31p s31n s32p s32n s33p s33n ts1p ts1n ts2p ts2n ts3p ts3n te1 te2 te3 vb0 vb1 vb2 vb3 outp outn vcc vss core

* wiring to the core, from the floorplan (design notes, wiring loads)
* base lines on Metal3 at 0.15 fF/um, slices of columns 0 and 1 left of the core, 2 and 3 right
* lengths 44, 59, 74, 89 um (columns 0 and 1, p then n) and 98, 83, 68, 53 um (columns 2 and 3)
Xwire_s0cp s0cp vss cparasitic c=6.6f
Xwire_s0cn s0cn vss cparasitic c=8.9f
Xwire_s1cp s1cp vss cparasitic c=11.1f
Xwire_s1cn s1cn vss cparasitic c=13.4f
Xwire_s2cp s2cp vss cparasitic c=14.7f
Xwire_s2cn s2cn vss cparasitic c=12.5f
Xwire_s3cp s3cp vss cparasitic c=10.2f
Xwire_s3cn s3cn vss cparasitic c=8.0f
Xwire_s00p s00p vss cparasitic c=6.6f
Xwire_s00n s00n vss cparasitic c=8.9f
Xwire_s10p s10p vss cparasitic c=11.1f
Xwire_s10n s10n vss cparasitic c=13.4f
Xwire_s20p s20p vss cparasitic c=14.7f
Xwire_s20n s20n vss cparasitic c=12.5f
Xwire_s30p s30p vss cparasitic c=10.2f
Xwire_s30n s30n vss cparasitic c=8.0f
Xwire_s01p s01p vss cparasitic c=6.6f
Xwire_s01n s01n vss cparasitic c=8.9f
Xwire_s11p s11p vss cparasitic c=11.1f
Xwire_s11n s11n vss cparasitic c=13.4f
Xwire_s21p s21p vss cparasitic c=14.7f
Xwire_s21n s21n vss cparasitic c=12.5f
Xwire_s31p s31p vss cparasitic c=10.2f
Xwire_s31n s31n vss cparasitic c=8.0f
Xwire_s02p s02p vss cparasitic c=6.6f
Xwire_s02n s02n vss cparasitic c=8.9f
Xwire_s12p s12p vss cparasitic c=11.1f
Xwire_s12n s12n vss cparasitic c=13.4f
Xwire_s22p s22p vss cparasitic c=14.7f
Xwire_s22n s22n vss cparasitic c=12.5f
Xwire_s32p s32p vss cparasitic c=10.2f
Xwire_s32n s32n vss cparasitic c=8.0f
Xwire_s03p s03p vss cparasitic c=6.6f
Xwire_s03n s03n vss cparasitic c=8.9f
Xwire_s13p s13p vss cparasitic c=11.1f
Xwire_s13n s13n vss cparasitic c=13.4f
Xwire_s23p s23p vss cparasitic c=14.7f
Xwire_s23n s23n vss cparasitic c=12.5f
Xwire_s33p s33p vss cparasitic c=10.2f
Xwire_s33n s33n vss cparasitic c=8.0f

* tap base lines from the carry quad's row up to the tap quad, 380 um on Metal5 at 0.1 fF/um
Xwire_ts1p ts1p vss cparasitic c=38f
Xwire_ts1n ts1n vss cparasitic c=38f
Xwire_ts2p ts2p vss cparasitic c=38f
Xwire_ts2n ts2n vss cparasitic c=38f
Xwire_ts3p ts3p vss cparasitic c=38f
Xwire_ts3n ts3n vss cparasitic c=38f

* carry-to-tap links, 20 um, and tap tails to the tap quad, 30 um, on Metal3
Xwire_q0cp q0cp vss cparasitic c=3f
Xwire_q0cn q0cn vss cparasitic c=3f
Xwire_q1cp q1cp vss cparasitic c=3f
Xwire_q1cn q1cn vss cparasitic c=3f
Xwire_q2cp q2cp vss cparasitic c=3f
Xwire_q2cn q2cn vss cparasitic c=3f
Xwire_te1 te1 vss cparasitic c=4.5f
Xwire_te2 te2 vss cparasitic c=4.5f
Xwire_te3 te3 vss cparasitic c=4.5f

* ladder ports to the pads, 100 um of TopMetal2 at 5 um
Xwire_outp outp vss cparasitic c=8f
Xwire_outn outn vss cparasitic c=8f
.ends twill_ladder
