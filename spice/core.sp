* DAC core: five switch quads and the two output ladders
.subckt core s0cp s0cn s00p s00n s01p s01n s02p s02n s03p s03n s1cp s1cn s10p s10n s11p s11n s12p s12n s13p s13n s2cp s2cn s20p s20n s21p s21n s22p s22n s23p s23n s3cp s3cn s30p s30n s31p s31n s32p s32n s33p s33n vb0 vb1 vb2 vb3 outp outn vcc vss

* switch quads, one per ladder position
xcarry s0cp s0cn s1cp s1cn s2cp s2cn s3cp s3cn vb0 vb1 vb2 vb3 p0 n0 vss switch_quad
xbit0 s00p s00n s10p s10n s20p s20n s30p s30n vb0 vb1 vb2 vb3 p0 n0 vss switch_quad
xbit1 s01p s01n s11p s11n s21p s21n s31p s31n vb0 vb1 vb2 vb3 p1 n1 vss switch_quad
xbit2 s02p s02n s12p s12n s22p s22n s32p s32n vb0 vb1 vb2 vb3 p2 n2 vss switch_quad
xbit3 s03p s03n s13p s13n s23p s23n s33p s33n vb0 vb1 vb2 vb3 outp outn vss switch_quad

* ladders, n3 of each is the output
xladderp p0 p1 p2 outp vcc vss ladder
xladdern n0 n1 n2 outn vcc vss ladder

* estimated wire loads
xwire_p0 p0 vss cparasitic c=40f
xwire_p1 p1 vss cparasitic c=40f
xwire_p2 p2 vss cparasitic c=40f
xwire_outp outp vss cparasitic c=40f
xwire_n0 n0 vss cparasitic c=40f
xwire_n1 n1 vss cparasitic c=40f
xwire_n2 n2 vss cparasitic c=40f
xwire_outn outn vss cparasitic c=40f
xwire_s0cp s0cp vss cparasitic c=15f
xwire_s0cn s0cn vss cparasitic c=15f
xwire_s00p s00p vss cparasitic c=15f
xwire_s00n s00n vss cparasitic c=15f
xwire_s01p s01p vss cparasitic c=15f
xwire_s01n s01n vss cparasitic c=15f
xwire_s02p s02p vss cparasitic c=15f
xwire_s02n s02n vss cparasitic c=15f
xwire_s03p s03p vss cparasitic c=15f
xwire_s03n s03n vss cparasitic c=15f
xwire_s1cp s1cp vss cparasitic c=15f
xwire_s1cn s1cn vss cparasitic c=15f
xwire_s10p s10p vss cparasitic c=15f
xwire_s10n s10n vss cparasitic c=15f
xwire_s11p s11p vss cparasitic c=15f
xwire_s11n s11n vss cparasitic c=15f
xwire_s12p s12p vss cparasitic c=15f
xwire_s12n s12n vss cparasitic c=15f
xwire_s13p s13p vss cparasitic c=15f
xwire_s13n s13n vss cparasitic c=15f
xwire_s2cp s2cp vss cparasitic c=15f
xwire_s2cn s2cn vss cparasitic c=15f
xwire_s20p s20p vss cparasitic c=15f
xwire_s20n s20n vss cparasitic c=15f
xwire_s21p s21p vss cparasitic c=15f
xwire_s21n s21n vss cparasitic c=15f
xwire_s22p s22p vss cparasitic c=15f
xwire_s22n s22n vss cparasitic c=15f
xwire_s23p s23p vss cparasitic c=15f
xwire_s23n s23n vss cparasitic c=15f
xwire_s3cp s3cp vss cparasitic c=15f
xwire_s3cn s3cn vss cparasitic c=15f
xwire_s30p s30p vss cparasitic c=15f
xwire_s30n s30n vss cparasitic c=15f
xwire_s31p s31p vss cparasitic c=15f
xwire_s31n s31n vss cparasitic c=15f
xwire_s32p s32p vss cparasitic c=15f
xwire_s32n s32n vss cparasitic c=15f
xwire_s33p s33p vss cparasitic c=15f
xwire_s33n s33n vss cparasitic c=15f
.ends core
