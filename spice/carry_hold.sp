* column 3 carry switch, held to its off side
.subckt carry_hold sp sn vbn vcc vss

* tie buffer settles with tp high, its only stable state
xtie vcc tn tp tn vbn vcc vss cml_buf
xfollow tn tp ep en vbn vcc vss ef_pair
xdrive ep en sp sn vbn vcc vss predriver
.ends carry_hold
