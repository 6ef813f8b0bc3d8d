* twill-ladder model comparison: bias, pre-drivers and core at the 64 static codes of three pin sets

* step 64 s + c is code c of pin set s: (3,3,3,3), (7,0,0,0) and (0,7,3,5) as (P0,P1,P2,P3)
.param last_step=191
bset_now set_now 0 v=floor(v(now)/64)
bcode_now code_now 0 v=v(now) - 64*v(set_now)
bpin0_now pin0_now 0 v=v(set_now) < 0.5 ? 3 : (v(set_now) < 1.5 ? 7 : 0)
bpin1_now pin1_now 0 v=v(set_now) < 0.5 ? 3 : (v(set_now) < 1.5 ? 0 : 7)
bpin2_now pin2_now 0 v=v(set_now) < 0.5 ? 3 : (v(set_now) < 1.5 ? 0 : 3)
bpin3_now pin3_now 0 v=v(set_now) < 0.5 ? 3 : (v(set_now) < 1.5 ? 0 : 5)
bset_next set_next 0 v=floor(v(next)/64)
bcode_next code_next 0 v=v(next) - 64*v(set_next)
bpin0_next pin0_next 0 v=v(set_next) < 0.5 ? 3 : (v(set_next) < 1.5 ? 7 : 0)
bpin1_next pin1_next 0 v=v(set_next) < 0.5 ? 3 : (v(set_next) < 1.5 ? 0 : 7)
bpin2_next pin2_next 0 v=v(set_next) < 0.5 ? 3 : (v(set_next) < 1.5 ? 0 : 3)
bpin3_next pin3_next 0 v=v(set_next) < 0.5 ? 3 : (v(set_next) < 1.5 ? 0 : 5)

.include static_encoder.inc
.include static_tap.inc
.include static_drive.inc

* node voltages only, without the devices' internal nodes
.save nointernals

.control
dc vstep 0 191.05 0.1666666666667

* every node at every step for the SOA check, which reads the whole steps
* Four decimals (0.1 mV) keep the table near 40 MB.
set wr_singlescale
set wr_vecnames
set numdgt = 4
wrdata static_points.txt all

* every point, ten digits; the bench reads the whole steps
let whole = v(blend) lt 0.001
let p0 = v(pin0_now)
let p1 = v(pin1_now)
let p2 = v(pin2_now)
let p3 = v(pin3_now)
let code = v(code_now)
let vdiff = v(outp) - v(outn)
set numdgt = 10
wrdata model_transfer.txt whole p0 p1 p2 p3 code vdiff
.endc
.end
