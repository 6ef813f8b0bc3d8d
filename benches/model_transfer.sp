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

* column encoder
bsel_now sel_now 0 v=floor((v(code_now)+0.5)/16)
bd0_now d0_now 0 v=(floor((v(code_now)+0.5)/1)-2*floor((v(code_now)+0.5)/2))
bd1_now d1_now 0 v=(floor((v(code_now)+0.5)/2)-2*floor((v(code_now)+0.5)/4))
bd2_now d2_now 0 v=(floor((v(code_now)+0.5)/4)-2*floor((v(code_now)+0.5)/8))
bd3_now d3_now 0 v=(floor((v(code_now)+0.5)/8)-2*floor((v(code_now)+0.5)/16))
bt1_now t1_now 0 v=v(sel_now) > 0.5 ? 1 : 0
bt2_now t2_now 0 v=v(sel_now) > 1.5 ? 1 : 0
bt3_now t3_now 0 v=v(sel_now) > 2.5 ? 1 : 0
bsel_next sel_next 0 v=floor((v(code_next)+0.5)/16)
bd0_next d0_next 0 v=(floor((v(code_next)+0.5)/1)-2*floor((v(code_next)+0.5)/2))
bd1_next d1_next 0 v=(floor((v(code_next)+0.5)/2)-2*floor((v(code_next)+0.5)/4))
bd2_next d2_next 0 v=(floor((v(code_next)+0.5)/4)-2*floor((v(code_next)+0.5)/8))
bd3_next d3_next 0 v=(floor((v(code_next)+0.5)/8)-2*floor((v(code_next)+0.5)/16))
bt1_next t1_next 0 v=v(sel_next) > 0.5 ? 1 : 0
bt2_next t2_next 0 v=v(sel_next) > 1.5 ? 1 : 0
bt3_next t3_next 0 v=v(sel_next) > 2.5 ? 1 : 0
bon0c on0c 0 v=v(t1_now)*(1-v(blend)) + v(t1_next)*v(blend)
bon00 on00 0 v=(v(d0_now) > 0.5 ? 1 : v(t1_now))*(1-v(blend)) + (v(d0_next) > 0.5 ? 1 : v(t1_next))*v(blend)
bon01 on01 0 v=(v(d1_now) > 0.5 ? 1 : v(t1_now))*(1-v(blend)) + (v(d1_next) > 0.5 ? 1 : v(t1_next))*v(blend)
bon02 on02 0 v=(v(d2_now) > 0.5 ? 1 : v(t1_now))*(1-v(blend)) + (v(d2_next) > 0.5 ? 1 : v(t1_next))*v(blend)
bon03 on03 0 v=(v(d3_now) > 0.5 ? 1 : v(t1_now))*(1-v(blend)) + (v(d3_next) > 0.5 ? 1 : v(t1_next))*v(blend)
bon1c on1c 0 v=v(t2_now)*(1-v(blend)) + v(t2_next)*v(blend)
bon10 on10 0 v=(v(d0_now) > 0.5 ? v(t1_now) : v(t2_now))*(1-v(blend)) + (v(d0_next) > 0.5 ? v(t1_next) : v(t2_next))*v(blend)
bon11 on11 0 v=(v(d1_now) > 0.5 ? v(t1_now) : v(t2_now))*(1-v(blend)) + (v(d1_next) > 0.5 ? v(t1_next) : v(t2_next))*v(blend)
bon12 on12 0 v=(v(d2_now) > 0.5 ? v(t1_now) : v(t2_now))*(1-v(blend)) + (v(d2_next) > 0.5 ? v(t1_next) : v(t2_next))*v(blend)
bon13 on13 0 v=(v(d3_now) > 0.5 ? v(t1_now) : v(t2_now))*(1-v(blend)) + (v(d3_next) > 0.5 ? v(t1_next) : v(t2_next))*v(blend)
bon2c on2c 0 v=v(t3_now)*(1-v(blend)) + v(t3_next)*v(blend)
bon20 on20 0 v=(v(d0_now) > 0.5 ? v(t2_now) : v(t3_now))*(1-v(blend)) + (v(d0_next) > 0.5 ? v(t2_next) : v(t3_next))*v(blend)
bon21 on21 0 v=(v(d1_now) > 0.5 ? v(t2_now) : v(t3_now))*(1-v(blend)) + (v(d1_next) > 0.5 ? v(t2_next) : v(t3_next))*v(blend)
bon22 on22 0 v=(v(d2_now) > 0.5 ? v(t2_now) : v(t3_now))*(1-v(blend)) + (v(d2_next) > 0.5 ? v(t2_next) : v(t3_next))*v(blend)
bon23 on23 0 v=(v(d3_now) > 0.5 ? v(t2_now) : v(t3_now))*(1-v(blend)) + (v(d3_next) > 0.5 ? v(t2_next) : v(t3_next))*v(blend)
bon3c on3c 0 v=0*(1-v(blend)) + 0*v(blend)
bon30 on30 0 v=(v(d0_now) > 0.5 ? v(t3_now) : 0)*(1-v(blend)) + (v(d0_next) > 0.5 ? v(t3_next) : 0)*v(blend)
bon31 on31 0 v=(v(d1_now) > 0.5 ? v(t3_now) : 0)*(1-v(blend)) + (v(d1_next) > 0.5 ? v(t3_next) : 0)*v(blend)
bon32 on32 0 v=(v(d2_now) > 0.5 ? v(t3_now) : 0)*(1-v(blend)) + (v(d2_next) > 0.5 ? v(t3_next) : 0)*v(blend)
bon33 on33 0 v=(v(d3_now) > 0.5 ? v(t3_now) : 0)*(1-v(blend)) + (v(d3_next) > 0.5 ? v(t3_next) : 0)*v(blend)

.include model_drive.inc

* node voltages only, without the devices' internal nodes
.save nointernals

.control
op
dc vstep 0 191.05 0.1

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
