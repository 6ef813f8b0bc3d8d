twill-ladder slice_retime: the drawn retiming slice alone retiming a 64-bit pattern at 10 GHz
.include ../build/clk_rx.spice
.include ../build/clk_buf.spice
.include ../build/bias.spice
.include ../build/cml_latch_light.spice
.include slice_stimulus.inc

.param period=100p launch=1n tstop=7.7n
.option warn=1 maxwarns=50
.param SWSOA=1

* supply
vcc vcc 0 {vdd}

* D pins: 100 ohm sources, 20 ps edges, L1 levels
vdp_dc dp_dc 0 {vdd}
vdn_dc dn_dc 0 {vdd}
rdp dp_src dp 100
rdn dn_src dn 100

* 10 GHz clock from a 50 ohm source through the receiver and one leaf buffer
vckp ckp_src 0 sin({vdd-0.3} 0.3 10g {launch} 0)
vckn ckn_src 0 sin({vdd-0.3} -0.3 10g {launch} 0)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xreceiver ckp ckn rxp rxn vbn vcc 0 clk_rx
xleaf rxp rxn kp kn vbn vcc 0 clk_buf

* bias cell at pin code 3 on every column, 200 uA reference
iref 0 iref 200u
rref iref 0 1meg
cref iref 0 1p
vpin_high pin_source 0 {vdig}
rpin_high pin_source pin_high 1k
rcode_zero pin_zero 0 1k
xbias iref pin_high pin_high pin_zero pin_high pin_high pin_zero pin_high pin_high pin_zero pin_high pin_high pin_zero
+ vb0 vb1 vb2 vb3 vbn vcc 0 bias

xslice dp dn kp kn qp qn sp sn vbn vcc 0 retime_slice

* base lines: wire and one switch pair of column 0 over its four tails
xwire_sp sp 0 cparasitic c=14.7f
xwire_sn sn 0 cparasitic c=14.7f
xswitch_n outn sp emitter 0 npn13G2 Nx=4
xswitch_p outp sn emitter 0 npn13G2 Nx=4
rload_n vcc outn 25
rload_p vcc outp 25
xtail1 emitter vb0 foot1 0 npn13G2 Nx=10
xtail2 emitter vb0 foot2 0 npn13G2 Nx=10
xtail3 emitter vb0 foot3 0 npn13G2 Nx=10
xtail4 emitter vb0 foot4 0 npn13G2 Nx=10
xfoot1 foot1 0 0 rppd w=4u l=5u
xfoot2 foot2 0 0 rppd w=4u l=5u
xfoot3 foot3 0 0 rppd w=4u l=5u
xfoot4 foot4 0 0 rppd w=4u l=5u

* slave port: the carry-to-tap link and the tap flop's master latch
xwire_qp qp 0 cparasitic c=3f
xwire_qn qn 0 cparasitic c=3f
xtap qp qn kn kp tap_mp tap_mn vbn vcc 0 cml_latch_light

.save v(sp) v(sn)
* steps held to 2.5 ps, as in the whole-circuit benches
.tran 5p {tstop} 0 2.5p

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(sp) - v(sn)
wrdata slice_retime.txt vdiff
quit
.endc
.end
