* retiming slice: the retiming flop as one drawn leaf
.subckt retime_slice dp dn ckp ckn qp qn sp sn vbn vcc vss
xmaster dp dn ckn ckp mp mn vbn vcc vss cml_latch_light
xslave mp mn ckp ckn qp qn vbn vcc vss cml_latch
xfollow qp qn ep en vbn vcc vss ef_pair
xdrive ep en sp sn vbn vcc vss predriver
.ends retime_slice
