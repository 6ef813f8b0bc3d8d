twill-ladder linearity: bias, pre-drivers and core at the 64 static codes, every pin at 3

* step n is code n
bcode_now code_now 0 v=v(now)
bcode_next code_next 0 v=v(next)
.param last_step=63

* every column at pin code 3
bpin0_now pin0_now 0 v=3
bpin1_now pin1_now 0 v=3
bpin2_now pin2_now 0 v=3
bpin3_now pin3_now 0 v=3
bpin0_next pin0_next 0 v=3
bpin1_next pin1_next 0 v=3
bpin2_next pin2_next 0 v=3
bpin3_next pin3_next 0 v=3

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
echo "code vdiff" > linearity.txt
let n = 0
while n < 64
let point = 6*n
let code = v(code_now)[point]
let level = vdiff[point]
echo "$&code $&level" >> linearity.txt
let n = n + 1
end

* switch emitters, four columns a position, and the ladder nodes of each position
set emitters = ( xcore.xcarry.emitter0 xcore.xcarry.emitter1 xcore.xcarry.emitter2 xcore.xcarry.emitter3 )
set emitters = ( $emitters xcore.xbit0.emitter0 xcore.xbit0.emitter1 xcore.xbit0.emitter2 xcore.xbit0.emitter3 )
set emitters = ( $emitters xcore.xbit1.emitter0 xcore.xbit1.emitter1 xcore.xbit1.emitter2 xcore.xbit1.emitter3 )
set emitters = ( $emitters xcore.xbit2.emitter0 xcore.xbit2.emitter1 xcore.xbit2.emitter2 xcore.xbit2.emitter3 )
set emitters = ( $emitters xcore.xbit3.emitter0 xcore.xbit3.emitter1 xcore.xbit3.emitter2 xcore.xbit3.emitter3 )
set positive = ( xcore.p0 xcore.p0 xcore.p1 xcore.p2 outp )
set negative = ( xcore.n0 xcore.n0 xcore.n1 xcore.n2 outn )

* largest switch Vce over all codes, both sides of each pair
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
print vce_max_switch
.endc
.end
