twill-ladder model parameters of the tap: one tap pair's current at every TAP code

* Step 2T holds TAP = T with every tap pair steering into OUTN, step 2T + 1 with every tap pair
* steering into OUTP, all main switches off at every pin code 3.
.param last_step=15

bcode_now code_now 0 v=0
bcode_next code_next 0 v=0
bpin0_now pin0_now 0 v=3
bpin1_now pin1_now 0 v=3
bpin2_now pin2_now 0 v=3
bpin3_now pin3_now 0 v=3
bpin0_next pin0_next 0 v=3
bpin1_next pin1_next 0 v=3
bpin2_next pin2_next 0 v=3
bpin3_next pin3_next 0 v=3

btap_now tap_now 0 v=floor(v(now)/2)
btap_next tap_next 0 v=floor(v(next)/2)
bside_now side_now 0 v=v(now) - 2*floor(v(now)/2)
bside_next side_next 0 v=v(next) - 2*floor(v(next)/2)
btapon1 tapon1 0 v=v(side_now)*(1-v(blend)) + v(side_next)*v(blend)
btapon2 tapon2 0 v=v(side_now)*(1-v(blend)) + v(side_next)*v(blend)
btapon3 tapon3 0 v=v(side_now)*(1-v(blend)) + v(side_next)*v(blend)

.include static_encoder.inc
.include static_drive.inc

* node voltages only, without the devices' internal nodes
.save nointernals

.control
dc vstep 0 15.05 0.1666666666667

* every point, ten digits; the bench reads the whole steps
let whole = v(blend) lt 0.001
let step = v(now)
let tap = v(tap_now)
let side = v(side_now)
let high = v(outp)
let low = v(outn)
set wr_singlescale
set wr_vecnames
set numdgt = 10
wrdata model_tap.txt whole step tap side high low
.endc
.end
