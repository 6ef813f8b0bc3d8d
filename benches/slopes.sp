twill-ladder slopes: each column's end codes at every pin code 0 to 7

* step 8p + i is pin code p and code 16 floor(j/2) + 15 (j mod 2), j = i for even p, 7 - i for odd p
bcode_now code_now 0 v=16*floor(((floor(v(now)/8)-2*floor(floor(v(now)/8)/2)) > 0.5 ? 7-(v(now)-8*floor(v(now)/8)) : (v(now)-8*floor(v(now)/8)))/2)+15*(((floor(v(now)/8)-2*floor(floor(v(now)/8)/2)) > 0.5 ? 7-(v(now)-8*floor(v(now)/8)) : (v(now)-8*floor(v(now)/8)))-2*floor(((floor(v(now)/8)-2*floor(floor(v(now)/8)/2)) > 0.5 ? 7-(v(now)-8*floor(v(now)/8)) : (v(now)-8*floor(v(now)/8)))/2))
bpin_now pin_now 0 v=floor(v(now)/8)
bcode_next code_next 0 v=16*floor(((floor(v(next)/8)-2*floor(floor(v(next)/8)/2)) > 0.5 ? 7-(v(next)-8*floor(v(next)/8)) : (v(next)-8*floor(v(next)/8)))/2)+15*(((floor(v(next)/8)-2*floor(floor(v(next)/8)/2)) > 0.5 ? 7-(v(next)-8*floor(v(next)/8)) : (v(next)-8*floor(v(next)/8)))-2*floor(((floor(v(next)/8)-2*floor(floor(v(next)/8)/2)) > 0.5 ? 7-(v(next)-8*floor(v(next)/8)) : (v(next)-8*floor(v(next)/8)))/2))
bpin_next pin_next 0 v=floor(v(next)/8)
.param last_step=63

* the same pin code in every column
bpin0_now pin0_now 0 v=v(pin_now)
bpin1_now pin1_now 0 v=v(pin_now)
bpin2_now pin2_now 0 v=v(pin_now)
bpin3_now pin3_now 0 v=v(pin_now)
bpin0_next pin0_next 0 v=v(pin_next)
bpin1_next pin1_next 0 v=v(pin_next)
bpin2_next pin2_next 0 v=v(pin_next)
bpin3_next pin3_next 0 v=v(pin_next)

.include static_encoder.inc
.include static_tap.inc
.include static_drive.inc

* node voltages only, without the devices' internal nodes
.save nointernals

.control
* Steps are swept in sixths and read at the whole numbers. The inputs move a fifth of the way at
* each of five points and then hold for one, because the sweep extrapolates each point from the
* last two, and a trend carried into the next step's first point sends Newton off.
dc vstep 0 63.05 0.1666666666667

* every node at every step for the SOA check, which reads the whole steps
* Four decimals (0.1 mV) keep the table near 10 MB.
set wr_singlescale
set wr_vecnames
set digits = "$numdgt"
set numdgt = 4
wrdata static_points.txt all
set numdgt = $digits

let whole = v(blend) lt 0.001
let vdiff = v(outp) - v(outn)
echo "pin code vdiff" > slopes.txt
let n = 0
while n < 64
let point = 6*n
let pin = v(pin_now)[point]
let code = v(code_now)[point]
let level = vdiff[point]
echo "$&pin $&code $&level" >> slopes.txt
let n = n + 1
end

* switch emitters, four columns a position, their tail feet in the same order, and the ladder
* nodes of each position
set emitters = ( xcore.xcarry.emitter0 xcore.xcarry.emitter1 xcore.xcarry.emitter2 xcore.xcarry.emitter3 )
set emitters = ( $emitters xcore.xbit0.emitter0 xcore.xbit0.emitter1 xcore.xbit0.emitter2 xcore.xbit0.emitter3 )
set emitters = ( $emitters xcore.xbit1.emitter0 xcore.xbit1.emitter1 xcore.xbit1.emitter2 xcore.xbit1.emitter3 )
set emitters = ( $emitters xcore.xbit2.emitter0 xcore.xbit2.emitter1 xcore.xbit2.emitter2 xcore.xbit2.emitter3 )
set emitters = ( $emitters xcore.xbit3.emitter0 xcore.xbit3.emitter1 xcore.xbit3.emitter2 xcore.xbit3.emitter3 )
set feet = ( xcore.xcarry.foot0_1 xcore.xcarry.foot0_2 xcore.xcarry.foot0_3 xcore.xcarry.foot0_4 )
set feet = ( $feet xcore.xcarry.foot1_1 xcore.xcarry.foot1_2 xcore.xcarry.foot1_3 xcore.xcarry.foot1_4 )
set feet = ( $feet xcore.xcarry.foot2_1 xcore.xcarry.foot2_2 xcore.xcarry.foot2_3 xcore.xcarry.foot2_4 )
set feet = ( $feet xcore.xcarry.foot3_1 xcore.xcarry.foot3_2 xcore.xcarry.foot3_3 xcore.xcarry.foot3_4 )
set feet = ( $feet xcore.xbit0.foot0_1 xcore.xbit0.foot0_2 xcore.xbit0.foot0_3 xcore.xbit0.foot0_4 )
set feet = ( $feet xcore.xbit0.foot1_1 xcore.xbit0.foot1_2 xcore.xbit0.foot1_3 xcore.xbit0.foot1_4 )
set feet = ( $feet xcore.xbit0.foot2_1 xcore.xbit0.foot2_2 xcore.xbit0.foot2_3 xcore.xbit0.foot2_4 )
set feet = ( $feet xcore.xbit0.foot3_1 xcore.xbit0.foot3_2 xcore.xbit0.foot3_3 xcore.xbit0.foot3_4 )
set feet = ( $feet xcore.xbit1.foot0_1 xcore.xbit1.foot0_2 xcore.xbit1.foot0_3 xcore.xbit1.foot0_4 )
set feet = ( $feet xcore.xbit1.foot1_1 xcore.xbit1.foot1_2 xcore.xbit1.foot1_3 xcore.xbit1.foot1_4 )
set feet = ( $feet xcore.xbit1.foot2_1 xcore.xbit1.foot2_2 xcore.xbit1.foot2_3 xcore.xbit1.foot2_4 )
set feet = ( $feet xcore.xbit1.foot3_1 xcore.xbit1.foot3_2 xcore.xbit1.foot3_3 xcore.xbit1.foot3_4 )
set feet = ( $feet xcore.xbit2.foot0_1 xcore.xbit2.foot0_2 xcore.xbit2.foot0_3 xcore.xbit2.foot0_4 )
set feet = ( $feet xcore.xbit2.foot1_1 xcore.xbit2.foot1_2 xcore.xbit2.foot1_3 xcore.xbit2.foot1_4 )
set feet = ( $feet xcore.xbit2.foot2_1 xcore.xbit2.foot2_2 xcore.xbit2.foot2_3 xcore.xbit2.foot2_4 )
set feet = ( $feet xcore.xbit2.foot3_1 xcore.xbit2.foot3_2 xcore.xbit2.foot3_3 xcore.xbit2.foot3_4 )
set feet = ( $feet xcore.xbit3.foot0_1 xcore.xbit3.foot0_2 xcore.xbit3.foot0_3 xcore.xbit3.foot0_4 )
set feet = ( $feet xcore.xbit3.foot1_1 xcore.xbit3.foot1_2 xcore.xbit3.foot1_3 xcore.xbit3.foot1_4 )
set feet = ( $feet xcore.xbit3.foot2_1 xcore.xbit3.foot2_2 xcore.xbit3.foot2_3 xcore.xbit3.foot2_4 )
set feet = ( $feet xcore.xbit3.foot3_1 xcore.xbit3.foot3_2 xcore.xbit3.foot3_3 xcore.xbit3.foot3_4 )
set bits = ( c 0 1 2 3 )
set positive = ( xcore.p0 xcore.p0 xcore.p1 xcore.p2 outp )
set negative = ( xcore.n0 xcore.n0 xcore.n1 xcore.n2 outn )

* deepest ladder node with every pin at 7
let deep = whole*(v(pin_now) gt 6.5)
let ladder_min_v = 10
foreach node xcore.p0 xcore.p1 xcore.p2 outp xcore.n0 xcore.n1 xcore.n2 outn
let value = vecmin((v($node))*deep + 10*(1-deep))
if value lt ladder_min_v
let ladder_min_v = value
end
end

* largest base-collector voltage of a switch, the on side being the larger
let vbc_on_max = -10
let position = 0
foreach bit $bits
let position = position + 1
set index = $&position
foreach column 0 1 2 3
let value = vecmax((v(s{$column}{$bit}p) - v($negative[$index]))*whole - 10*(1-whole))
if value gt vbc_on_max
let vbc_on_max = value
end
let value = vecmax((v(s{$column}{$bit}n) - v($positive[$index]))*whole - 10*(1-whole))
if value gt vbc_on_max
let vbc_on_max = value
end
end
end

* least tail Vce
let tail_vce_min = 10
let k = 0
foreach foot $feet
let pair = floor(k/4) + 1
set index = "$&pair"
let value = vecmin((v($emitters[$index]) - v($foot))*whole + 10*(1-whole))
if value lt tail_vce_min
let tail_vce_min = value
end
let k = k + 1
end
* largest switch Vce over every pin code, both sides of each pair
let vce_max_switch = -10
let k = 0
foreach emitter $emitters
let position = floor(k/4) + 1
set index = "$&position"
foreach collector $positive[$index] $negative[$index]
let value = vecmax((v($collector) - v($emitter))*whole - 10*(1-whole))
if value gt vce_max_switch
let vce_max_switch = value
end
end
let k = k + 1
end
print ladder_min_v vbc_on_max tail_vce_min vce_max_switch
.endc
.end
