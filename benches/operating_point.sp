twill-ladder operating point: the whole macro at one static code, each column's pin code and the tap code from t = 0
* The fixture steps its tap pins after the start, so this deck has its own pin sources, with the
* fixture's source impedances, supply, clock, reference and loads.
.include ../spice/twill_ladder.sp
.include ../spice/clock_tree.sp
.include ../spice/input_flop.sp
.include ../spice/encoder.sp
.include ../spice/retime_flop.sp
.include ../spice/tap_flop.sp
.include ../spice/core.sp

* setting: the script writes this line
.param data_code=0 pin_code0=0 pin_code1=0 pin_code2=0 pin_code3=0 tap_code=0

.option warn=1 maxwarns=50
* KLU factors the flattened macro about three times faster than the default sparse solver
.option klu
* Every node gets 100 Gohm to ground, with which KLU solved operating points that it failed without
* it (design notes, operating point at every setting). It draws at most 26 pA from any node.
.option rshunt=1e11
* the PDK's MOS models report their SOA limits only with this switch
.param SWSOA=1

* supply
vcc vcc 0 {vdd}

* data pins at the static code: L1 levels, the low side 0.3 V under vdd, 100 ohm sources
.func bit(value, position) {floor(value/2**position) - 2*floor(value/2**(position+1))}
vd5p d5p_src 0 {vdd-0.3*(1-bit(data_code, 5))}
vd5n d5n_src 0 {vdd-0.3*bit(data_code, 5)}
vd4p d4p_src 0 {vdd-0.3*(1-bit(data_code, 4))}
vd4n d4n_src 0 {vdd-0.3*bit(data_code, 4)}
vd3p d3p_src 0 {vdd-0.3*(1-bit(data_code, 3))}
vd3n d3n_src 0 {vdd-0.3*bit(data_code, 3)}
vd2p d2p_src 0 {vdd-0.3*(1-bit(data_code, 2))}
vd2n d2n_src 0 {vdd-0.3*bit(data_code, 2)}
vd1p d1p_src 0 {vdd-0.3*(1-bit(data_code, 1))}
vd1n d1n_src 0 {vdd-0.3*bit(data_code, 1)}
vd0p d0p_src 0 {vdd-0.3*(1-bit(data_code, 0))}
vd0n d0n_src 0 {vdd-0.3*bit(data_code, 0)}
rd5p d5p_src d5p 100
rd5n d5n_src d5n 100
rd4p d4p_src d4p 100
rd4n d4n_src d4n 100
rd3p d3p_src d3p 100
rd3n d3n_src d3n 100
rd2p d2p_src d2p 100
rd2n d2n_src d2n 100
rd1p d1p_src d1p 100
rd1n d1n_src d1n 100
rd0p d0p_src d0p 100
rd0n d0n_src d0n 100

* 10 GHz clock from a 50 ohm source into the on-chip 50 ohm terminations, running from t = 0
vckp ckp_src 0 sin({vdd-0.3} 0.3 10g 0 0)
vckn ckn_src 0 sin({vdd-0.3} -0.3 10g 0 0)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* reference current, 1 Mohm and 1 pF source
iref 0 iref 200u
rref iref 0 1meg
cref iref 0 1p

* each column's pin code, bit 0 to bit 2, through 1 kohm
vp00 p00_src 0 {vdig*bit(pin_code0, 0)}
vp01 p01_src 0 {vdig*bit(pin_code0, 1)}
vp02 p02_src 0 {vdig*bit(pin_code0, 2)}
vp10 p10_src 0 {vdig*bit(pin_code1, 0)}
vp11 p11_src 0 {vdig*bit(pin_code1, 1)}
vp12 p12_src 0 {vdig*bit(pin_code1, 2)}
vp20 p20_src 0 {vdig*bit(pin_code2, 0)}
vp21 p21_src 0 {vdig*bit(pin_code2, 1)}
vp22 p22_src 0 {vdig*bit(pin_code2, 2)}
vp30 p30_src 0 {vdig*bit(pin_code3, 0)}
vp31 p31_src 0 {vdig*bit(pin_code3, 1)}
vp32 p32_src 0 {vdig*bit(pin_code3, 2)}
rp00 p00_src p00 1k
rp01 p01_src p01 1k
rp02 p02_src p02 1k
rp10 p10_src p10 1k
rp11 p11_src p11 1k
rp12 p12_src p12 1k
rp20 p20_src p20 1k
rp21 p21_src p21 1k
rp22 p22_src p22 1k
rp30 p30_src p30 1k
rp31 p31_src p31 1k
rp32 p32_src p32 1k

* tap code, bit 0 to bit 2, static from t = 0
vtap0 tapbit0 0 {vdig*bit(tap_code, 0)}
vtap1 tapbit1 0 {vdig*bit(tap_code, 1)}
vtap2 tapbit2 0 {vdig*bit(tap_code, 2)}
rtap0 tapbit0 tap0 1k
rtap1 tapbit1 tap1 1k
rtap2 tapbit2 tap2 1k

* loads: 50 ohm to VCC and 100 fF of pad on each side
rloadp outp vcc 50
rloadn outn vcc 50
cpadp outp 0 100f
cpadn outn 0 100f

xdut d5p d5n d4p d4n d3p d3n d2p d2n d1p d1n d0p d0n ckp ckn iref p00 p01 p02 p10 p11 p12 p20 p21 p22 p30 p31 p32 tap0 tap1 tap2 outp outn vcc 0 twill_ladder

* ladder nodes, switch emitters and tap emitters of the core
.save v(outp) v(outn) v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.n0) v(xdut.xcore.n1) v(xdut.xcore.n2)
.save v(xdut.xcore.xcarry_emitter0) v(xdut.xcore.xcarry_emitter1) v(xdut.xcore.xcarry_emitter2) v(xdut.xcore.xcarry_emitter3)
.save v(xdut.xcore.xbit0_emitter0) v(xdut.xcore.xbit0_emitter1) v(xdut.xcore.xbit0_emitter2) v(xdut.xcore.xbit0_emitter3)
.save v(xdut.xcore.xbit1_emitter0) v(xdut.xcore.xbit1_emitter1) v(xdut.xcore.xbit1_emitter2) v(xdut.xcore.xbit1_emitter3)
.save v(xdut.xcore.xbit2_emitter0) v(xdut.xcore.xbit2_emitter1) v(xdut.xcore.xbit2_emitter2) v(xdut.xcore.xbit2_emitter3)
.save v(xdut.xcore.xbit3_emitter0) v(xdut.xcore.xbit3_emitter1) v(xdut.xcore.xbit3_emitter2) v(xdut.xcore.xbit3_emitter3)
.save v(xdut.te1) v(xdut.te2) v(xdut.te3)

.control
* The transient's own operating point is the one this bench judges. A separate op command would
* solve it twice, and a failed one silently becomes a transient one.
* A step of 4.5 ps or more can stall Newton in the clock tree for good, so steps are held to 2.5 ps
* as in the transient benches.
tran 5p 300p 0 2.5p
set wr_singlescale
set wr_vecnames
wrdata operating_point.txt outp outn xdut.xcore.p0 xdut.xcore.p1 xdut.xcore.p2 xdut.xcore.n0 xdut.xcore.n1 xdut.xcore.n2 xdut.xcore.xcarry_emitter0 xdut.xcore.xcarry_emitter1 xdut.xcore.xcarry_emitter2 xdut.xcore.xcarry_emitter3 xdut.xcore.xbit0_emitter0 xdut.xcore.xbit0_emitter1 xdut.xcore.xbit0_emitter2 xdut.xcore.xbit0_emitter3 xdut.xcore.xbit1_emitter0 xdut.xcore.xbit1_emitter1 xdut.xcore.xbit1_emitter2 xdut.xcore.xbit1_emitter3 xdut.xcore.xbit2_emitter0 xdut.xcore.xbit2_emitter1 xdut.xcore.xbit2_emitter2 xdut.xcore.xbit2_emitter3 xdut.xcore.xbit3_emitter0 xdut.xcore.xbit3_emitter1 xdut.xcore.xbit3_emitter2 xdut.xcore.xbit3_emitter3 xdut.te1 xdut.te2 xdut.te3
* batch mode would look for a dot analysis after this block
quit
.endc
.end
