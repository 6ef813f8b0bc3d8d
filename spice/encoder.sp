* Column encoder, three thermometer gates and sixteen muxes
.subckt encoder d5p d5n d4p d4n d3p d3n d2p d2n d1p d1n d0p d0n
+ y00p y00n y01p y01n y02p y02n y03p y03n
+ y10p y10n y11p y11n y12p y12n y13p y13n
+ y20p y20n y21p y21n y22p y22n y23p y23n
+ y30p y30n y31p y31n y32p y32n y33p y33n
+ c0p c0n c1p c1n c2p c2n vbn vcc vss

* thermometer gates
* The carries c0 to c2 are the thermometer nets t1 to t3 themselves.
Xt1 d5p d5n d4p d4n c0p c0n vbn vcc vss cml_or
Xt2 d5p d5n c1p c1n vbn vcc vss cml_buf
Xt3 d5p d5n d4p d4n c2p c2n vbn vcc vss cml_and

* constants
* The tie buffer has ap on vcc and an on its own yn, so its only stable state has yp high.
* It gives t0 = 1 as (t0p, t0n) and t4 = 0 as the same pair swapped.
Xtie vcc t0n t0p t0n vbn vcc vss cml_buf

* wire loads
Xwire_t0p t0p vss cparasitic c=20f
Xwire_t0n t0n vss cparasitic c=20f
Xwire_c0p c0p vss cparasitic c=20f
Xwire_c0n c0n vss cparasitic c=20f
Xwire_c1p c1p vss cparasitic c=20f
Xwire_c1n c1n vss cparasitic c=20f
Xwire_c2p c2p vss cparasitic c=20f
Xwire_c2n c2n vss cparasitic c=20f

* column k bit b = d_b ? t_k : t_(k+1)
Xmux00 t0p t0n c0p c0n d0p d0n y00p y00n vbn vcc vss cml_mux
Xmux01 t0p t0n c0p c0n d1p d1n y01p y01n vbn vcc vss cml_mux
Xmux02 t0p t0n c0p c0n d2p d2n y02p y02n vbn vcc vss cml_mux
Xmux03 t0p t0n c0p c0n d3p d3n y03p y03n vbn vcc vss cml_mux

Xmux10 c0p c0n c1p c1n d0p d0n y10p y10n vbn vcc vss cml_mux
Xmux11 c0p c0n c1p c1n d1p d1n y11p y11n vbn vcc vss cml_mux
Xmux12 c0p c0n c1p c1n d2p d2n y12p y12n vbn vcc vss cml_mux
Xmux13 c0p c0n c1p c1n d3p d3n y13p y13n vbn vcc vss cml_mux

Xmux20 c1p c1n c2p c2n d0p d0n y20p y20n vbn vcc vss cml_mux
Xmux21 c1p c1n c2p c2n d1p d1n y21p y21n vbn vcc vss cml_mux
Xmux22 c1p c1n c2p c2n d2p d2n y22p y22n vbn vcc vss cml_mux
Xmux23 c1p c1n c2p c2n d3p d3n y23p y23n vbn vcc vss cml_mux

Xmux30 c2p c2n t0n t0p d0p d0n y30p y30n vbn vcc vss cml_mux
Xmux31 c2p c2n t0n t0p d1p d1n y31p y31n vbn vcc vss cml_mux
Xmux32 c2p c2n t0n t0p d2p d2n y32p y32n vbn vcc vss cml_mux
Xmux33 c2p c2n t0n t0p d3p d3n y33p y33n vbn vcc vss cml_mux

.ends encoder
