twill-ladder tap weights: the tap pairs at every TAP code against the main transfer, static

* Steps 0 and 1 are codes 0 and 63 at every pin code 3 with the tap off. Steps 2 + 2T and 3 + 2T
* hold code 32 at TAP = T with every tap pair on its OUTN side (previous symbol 0) and then on its
* OUTP side (previous symbol 3). Steps 18 to 21 put every pin and TAP at 7 with the tap pairs on
* either side of codes 0 and 63, for the SOA read at the deepest output nodes.
.param last_step=21

bcode_now code_now 0 v=v(now) < 0.5 ? 0 : (v(now) < 1.5 ? 63 : (v(now) < 17.5 ? 32 : (v(now) < 19.5 ? 0 : 63)))
bcode_next code_next 0 v=v(next) < 0.5 ? 0 : (v(next) < 1.5 ? 63 : (v(next) < 17.5 ? 32 : (v(next) < 19.5 ? 0 : 63)))
bpin_now pin_now 0 v=v(now) < 17.5 ? 3 : 7
bpin_next pin_next 0 v=v(next) < 17.5 ? 3 : 7
bpin0_now pin0_now 0 v=v(pin_now)
bpin1_now pin1_now 0 v=v(pin_now)
bpin2_now pin2_now 0 v=v(pin_now)
bpin3_now pin3_now 0 v=v(pin_now)
bpin0_next pin0_next 0 v=v(pin_next)
bpin1_next pin1_next 0 v=v(pin_next)
bpin2_next pin2_next 0 v=v(pin_next)
bpin3_next pin3_next 0 v=v(pin_next)

* tap code and side of every tap pair
btap_now tap_now 0 v=v(now) < 1.5 ? 0 : (v(now) < 17.5 ? floor((v(now)-2)/2) : 7)
btap_next tap_next 0 v=v(next) < 1.5 ? 0 : (v(next) < 17.5 ? floor((v(next)-2)/2) : 7)
bside_now side_now 0 v=v(now) < 1.5 ? 0 : v(now) - 2*floor(v(now)/2)
bside_next side_next 0 v=v(next) < 1.5 ? 0 : v(next) - 2*floor(v(next)/2)
btapon1 tapon1 0 v=v(side_now)*(1-v(blend)) + v(side_next)*v(blend)
btapon2 tapon2 0 v=v(side_now)*(1-v(blend)) + v(side_next)*v(blend)
btapon3 tapon3 0 v=v(side_now)*(1-v(blend)) + v(side_next)*v(blend)

.include static_encoder.inc
.include static_drive.inc

* node voltages only, without the devices' internal nodes
.save nointernals

.control
* Steps are swept in sixths and read at the whole numbers, as in the linearity bench.
dc vstep 0 21.05 0.1666666666667

set wr_singlescale
set wr_vecnames
set digits = "$numdgt"
set numdgt = 4
wrdata static_points.txt all
set numdgt = $digits

let vdiff = v(outp) - v(outn)
echo "code vdiff" > tap_main.txt
let level = vdiff[0]
echo "0 $&level" >> tap_main.txt
let level = vdiff[6]
echo "63 $&level" >> tap_main.txt

echo "tap prev0 prev3" > tap_weights.txt
let t = 0
while t < 8
let low = vdiff[6*(2 + 2*t)]
let high = vdiff[6*(3 + 2*t)]
echo "$&t $&low $&high" >> tap_weights.txt
let t = t + 1
end

* tap switch Vce and on-side Vbc at every whole step, every pin and TAP at 7 included
let whole = v(blend) lt 0.001
let tap_vce_max = -10
let tap_vbc_max = -10
foreach emitter te1 te2 te3
foreach collector outp outn
let value = vecmax((v($collector) - v($emitter))*whole - 10*(1-whole))
if value gt tap_vce_max
let tap_vce_max = value
end
end
end
foreach base ts1p ts2p ts3p
let value = vecmax((v($base) - v(outp))*whole - 10*(1-whole))
if value gt tap_vbc_max
let tap_vbc_max = value
end
end
foreach base ts1n ts2n ts3n
let value = vecmax((v($base) - v(outn))*whole - 10*(1-whole))
if value gt tap_vbc_max
let tap_vbc_max = value
end
end
print tap_vce_max
print tap_vbc_max
.endc
.end
