* retiming flop with its follower pair and switch pre-driver
.subckt retime_flop dp dn ckp ckn qp qn sp sn vbn vcc vss

* master open while the clock is low, slave while it is high
xmaster dp dn ckn ckp mp mn vbn vcc vss cml_latch_light
xslave mp mn ckp ckn qp qn vbn vcc vss cml_latch

* qp and qn also feed a tap flop at L1 on the carry flops
xfollow qp qn ep en vbn vcc vss ef_pair
xdrive ep en sp sn vbn vcc vss predriver
.ends retime_flop
