twill-ladder core_static: the drawn core alone at codes 0 and 63, equal nominal currents

* supply
vcc vcc 0 {vdd}

* switch bases at the pre-driver's levels through 100 ohm; the sources start at code 0
vlevel_p vcc level_p 0.9
vlevel_n vcc level_n 0.6
vlevel_low vcc level_low 0.9
vlevel_high vcc level_high 0.6
rs0cp level_p s0cp 100
rs0cn level_n s0cn 100
rs00p level_p s00p 100
rs00n level_n s00n 100
rs01p level_p s01p 100
rs01n level_n s01n 100
rs02p level_p s02p 100
rs02n level_n s02n 100
rs03p level_p s03p 100
rs03n level_n s03n 100
rs1cp level_p s1cp 100
rs1cn level_n s1cn 100
rs10p level_p s10p 100
rs10n level_n s10n 100
rs11p level_p s11p 100
rs11n level_n s11n 100
rs12p level_p s12p 100
rs12n level_n s12n 100
rs13p level_p s13p 100
rs13n level_n s13n 100
rs2cp level_p s2cp 100
rs2cn level_n s2cn 100
rs20p level_p s20p 100
rs20n level_n s20n 100
rs21p level_p s21p 100
rs21n level_n s21n 100
rs22p level_p s22p 100
rs22n level_n s22n 100
rs23p level_p s23p 100
rs23n level_n s23n 100
rs3cp level_low s3cp 100
rs3cn level_high s3cn 100
rs30p level_p s30p 100
rs30n level_n s30n 100
rs31p level_p s31p 100
rs31n level_n s31n 100
rs32p level_p s32p 100
rs32n level_n s32n 100
rs33p level_p s33p 100
rs33n level_n s33n 100

* tap pairs held at a delayed symbol of 0, each steering its bleed into OUTN at both codes
rts1p level_low ts1p 100
rts1n level_high ts1n 100
rts2p level_low ts2p 100
rts2n level_high ts2n 100
rts3p level_low ts3p 100
rts3n level_high ts3n 100
ite1 te1 0 20u
ite2 te2 0 20u
ite3 te3 0 20u

* column bias: a tail's own npn and rppd, diode-connected, from a 1 Mohm, 1 pF current source
iref0 vcc vb0 575u
rref0 vcc vb0 1meg
cref0 vcc vb0 1p
xqref0 vb0 vb0 foot0 0 npn13G2 Nx=10
xrref0 foot0 0 0 rppd w=4u l=5u
iref1 vcc vb1 575u
rref1 vcc vb1 1meg
cref1 vcc vb1 1p
xqref1 vb1 vb1 foot1 0 npn13G2 Nx=10
xrref1 foot1 0 0 rppd w=4u l=5u
iref2 vcc vb2 575u
rref2 vcc vb2 1meg
cref2 vcc vb2 1p
xqref2 vb2 vb2 foot2 0 npn13G2 Nx=10
xrref2 foot2 0 0 rppd w=4u l=5u
iref3 vcc vb3 575u
rref3 vcc vb3 1meg
cref3 vcc vb3 1p
xqref3 vb3 vb3 foot3 0 npn13G2 Nx=10
xrref3 foot3 0 0 rppd w=4u l=5u

* 50 ohm loads to the supply with 100 fF of pad
rloadp vcc outp 50
rloadn vcc outn 50
cloadp outp 0 100f
cloadn outn 0 100f

xcore s0cp s0cn s00p s00n s01p s01n s02p s02n s03p s03n s1cp s1cn s10p s10n s11p s11n s12p s12n s13p s13n s2cp s2cn s20p s20n s21p s21n s22p s22n s23p s23n s3cp s3cn s30p s30n s31p s31n s32p s32n s33p s33n ts1p ts1n ts2p ts2n ts3p ts3n te1 te2 te3 vb0 vb1 vb2 vb3 outp outn vcc 0 core

.control
op
let vdiff_code0 = v(outp) - v(outn)
set code_zero = "$&vdiff_code0"
print vdiff_code0

* every switch but the column-3 carry turns over
alter vlevel_p dc = 0.6
alter vlevel_n dc = 0.9
op
let vdiff_code63 = v(outp) - v(outn)
print vdiff_code63
let fullscale_vppd = vdiff_code63 - $code_zero
print fullscale_vppd
.endc
.end
