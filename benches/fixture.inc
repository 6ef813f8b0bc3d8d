* macro fixture: supply, pins through their source impedances, reference, loads
* needs the params launch, clock_phase, pin_code and tap_code
.include ../spice/twill_ladder.sp
.include ../spice/clock_tree.sp
.include ../spice/input_flop.sp
.include ../spice/encoder.sp
.include ../spice/retime_flop.sp
.include ../spice/tap_flop.sp
.include ../spice/core.sp

.option warn=1 maxwarns=50
* KLU factors the flattened macro about three times faster than the default sparse solver
.option klu
* the PDK's MOS models report their SOA limits only with this switch
.param SWSOA=1

* supply
vcc vcc 0 {vdd}

* data pins: 100 ohm sources, 20 ps edges, L1 levels
vd5p_dc d5p_dc 0 {vdd}
vd5n_dc d5n_dc 0 {vdd}
vd4p_dc d4p_dc 0 {vdd}
vd4n_dc d4n_dc 0 {vdd}
vd3p_dc d3p_dc 0 {vdd}
vd3n_dc d3n_dc 0 {vdd}
vd2p_dc d2p_dc 0 {vdd}
vd2n_dc d2n_dc 0 {vdd}
vd1p_dc d1p_dc 0 {vdd}
vd1n_dc d1n_dc 0 {vdd}
vd0p_dc d0p_dc 0 {vdd}
vd0n_dc d0n_dc 0 {vdd}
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

* 10 GHz clock from a 50 ohm source into the on-chip 50 ohm terminations
vckp ckp_src 0 sin({vdd-0.3} 0.3 10g {launch+clock_phase} 0)
vckn ckn_src 0 sin({vdd-0.3} -0.3 10g {launch+clock_phase} 0)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* reference current, 1 Mohm and 1 pF source
iref 0 iref 200u
rref iref 0 1meg
cref iref 0 1p

* every column at the bench's pin code, bit 0 to bit 2
vpin0 pin0 0 {vdig*(pin_code-2*floor(pin_code/2))}
vpin1 pin1 0 {vdig*(floor(pin_code/2)-2*floor(pin_code/4))}
vpin2 pin2 0 {vdig*floor(pin_code/4)}
rp00 pin0 p00 1k
rp01 pin1 p01 1k
rp02 pin2 p02 1k
rp10 pin0 p10 1k
rp11 pin1 p11 1k
rp12 pin2 p12 1k
rp20 pin0 p20 1k
rp21 pin1 p21 1k
rp22 pin2 p22 1k
rp30 pin0 p30 1k
rp31 pin1 p31 1k
rp32 pin2 p32 1k

* tap code, bit 0 to bit 2, loaded 0.2 ns into the run
* With the tap at 7 from the start, KLU does not solve the tap bench's first operating point (design
* notes, operating point at every setting), so the pins start at 0, as after reset, and step to the
* code long before the first sample.
vtap0 tapbit0 0 pwl(0 0 200p 0 300p {vdig*(tap_code-2*floor(tap_code/2))})
vtap1 tapbit1 0 pwl(0 0 200p 0 300p {vdig*(floor(tap_code/2)-2*floor(tap_code/4))})
vtap2 tapbit2 0 pwl(0 0 200p 0 300p {vdig*floor(tap_code/4)})
rtap0 tapbit0 tap0 1k
rtap1 tapbit1 tap1 1k
rtap2 tapbit2 tap2 1k

* loads: 50 ohm to VCC and 100 fF of pad on each side
rloadp outp vcc 50
rloadn outn vcc 50
cpadp outp 0 100f
cpadn outn 0 100f

xdut d5p d5n d4p d4n d3p d3n d2p d2n d1p d1n d0p d0n ckp ckn iref p00 p01 p02 p10 p11 p12 p20 p21 p22 p30 p31 p32 tap0 tap1 tap2 outp outn vcc 0 twill_ladder

