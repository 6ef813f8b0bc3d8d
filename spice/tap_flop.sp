* tap flop: one more clock on a carry flop's slave output, with a light pre-driver
.subckt tap_flop dp dn ckp ckn sp sn vbn vcc vss

xmaster dp dn ckn ckp mp mn vbn vcc vss cml_latch_light
xslave mp mn ckp ckn qp qn vbn vcc vss cml_latch_light

xfollow qp qn ep en vbn vcc vss ef_pair
xdrive ep en sp sn vbn vcc vss tap_predriver
.ends tap_flop
