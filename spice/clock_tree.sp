* Clock tree, receiver, one root buffer and four leaves
.subckt clock_tree ckp ckn kip kin k1p k1n k2p k2n k3p k3n vbn vcc vss
Xreceiver ckp ckn rxp rxn vbn vcc vss clk_rx
Xroot rxp rxn rootp rootn vbn vcc vss clk_buf

* leaves, ki for the input flops, k1 and k2 for the retiming flops left and right of the core, k3 for
* the carry row's retiming and tap flops
Xleaf_i rootp rootn kip kin vbn vcc vss clk_buf
Xleaf_1 rootp rootn k1p k1n vbn vcc vss clk_buf
Xleaf_2 rootp rootn k2p k2n vbn vcc vss clk_buf
Xleaf_3 rootp rootn k3p k3n vbn vcc vss clk_buf

* wire loads
* Retiming leaves are Metal4 pairs at 0.12 fF/um, 360 um up each side of the core and 290 um across
* the carry row (design notes, wiring loads). The input leaf keeps its earlier 50 fF estimate.
Xwire_rxp rxp vss cparasitic c=30f
Xwire_rxn rxn vss cparasitic c=30f
Xwire_rootp rootp vss cparasitic c=30f
Xwire_rootn rootn vss cparasitic c=30f
Xwire_kip kip vss cparasitic c=50f
Xwire_kin kin vss cparasitic c=50f
Xwire_k1p k1p vss cparasitic c=43f
Xwire_k1n k1n vss cparasitic c=43f
Xwire_k2p k2p vss cparasitic c=43f
Xwire_k2n k2n vss cparasitic c=43f
Xwire_k3p k3p vss cparasitic c=35f
Xwire_k3n k3n vss cparasitic c=35f
.ends clock_tree
