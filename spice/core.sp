* DAC core: five switch quads, the tap quad and the two output ladders
.subckt core s0cp s0cn s00p s00n s01p s01n s02p s02n s03p s03n s1cp s1cn s10p s10n s11p s11n s12p s12n s13p s13n s2cp s2cn s20p s20n s21p s21n s22p s22n s23p s23n s3cp s3cn s30p s30n s31p s31n s32p s32n s33p s33n ts1p ts1n ts2p ts2n ts3p ts3n te1 te2 te3 vb0 vb1 vb2 vb3 outp outn vcc vss

* switch quads, one per ladder position
xcarry s0cp s0cn s1cp s1cn s2cp s2cn s3cp s3cn vb0 vb1 vb2 vb3 p0 n0 vss switch_quad
xbit0 s00p s00n s10p s10n s20p s20n s30p s30n vb0 vb1 vb2 vb3 p0 n0 vss switch_quad
xbit1 s01p s01n s11p s11n s21p s21n s31p s31n vb0 vb1 vb2 vb3 p1 n1 vss switch_quad
xbit2 s02p s02n s12p s12n s22p s22n s32p s32n vb0 vb1 vb2 vb3 p2 n2 vss switch_quad
xbit3 s03p s03n s13p s13n s23p s23n s33p s33n vb0 vb1 vb2 vb3 outp outn vss switch_quad

* tap pairs, crossed, at the output node
xtap ts1p ts1n ts2p ts2n ts3p ts3n te1 te2 te3 outp outn vss tap_quad

* ladders, n3 of each is the output
xladderp p0 p1 p2 outp vcc vss ladder
xladdern n0 n1 n2 outn vcc vss ladder

.ends core
