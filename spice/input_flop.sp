* Input flop, captures on the rising edge of ckp - ckn
.subckt input_flop dp dn ckp ckn qp qn qep qen vbn vcc vss

* master is transparent while the clock is low
Xmaster dp dn ckn ckp mp mn vbn vcc vss cml_latch_light
Xslave mp mn ckp ckn qp qn vbn vcc vss cml_latch

* L2 copy for the selects and the d4 lower pairs
Xfollower qp qn qep qen vbn vcc vss ef_pair
.ends input_flop
