* twill-ladder model parameters: unit currents, ladder weights and output resistance

* Steps 16k + 2P and 16k + 2P + 1 hold column k at pin code P and the other columns at the reset
* code 3, first with every switch off, then with b3 of column k on alone. The columns share the
* master's base node, so each column's current is taken beside the others at their reset code.
* Step 64 holds every switch off at pin code 3 with 1 mA drawn from each output, and steps 65 to 76
* turn on b0, b1 and b2 of each column alone, column by column.
.param last_step=76

bcolumn_now column_now 0 v=v(now) < 63.5 ? floor(v(now)/16) : -1
bcode_now code_now 0 v=floor((v(now) - 16*floor(v(now)/16))/2)
bphase_now phase_now 0 v=v(now) - 2*floor(v(now)/2)
bweight_now weight_now 0 v=v(now) > 64.5 ? v(now) - 65 : -1
bpin0_now pin0_now 0 v=abs(v(column_now)-0) < 0.5 ? v(code_now) : 3
bpin1_now pin1_now 0 v=abs(v(column_now)-1) < 0.5 ? v(code_now) : 3
bpin2_now pin2_now 0 v=abs(v(column_now)-2) < 0.5 ? v(code_now) : 3
bpin3_now pin3_now 0 v=abs(v(column_now)-3) < 0.5 ? v(code_now) : 3
bcolumn_next column_next 0 v=v(next) < 63.5 ? floor(v(next)/16) : -1
bcode_next code_next 0 v=floor((v(next) - 16*floor(v(next)/16))/2)
bphase_next phase_next 0 v=v(next) - 2*floor(v(next)/2)
bweight_next weight_next 0 v=v(next) > 64.5 ? v(next) - 65 : -1
bpin0_next pin0_next 0 v=abs(v(column_next)-0) < 0.5 ? v(code_next) : 3
bpin1_next pin1_next 0 v=abs(v(column_next)-1) < 0.5 ? v(code_next) : 3
bpin2_next pin2_next 0 v=abs(v(column_next)-2) < 0.5 ? v(code_next) : 3
bpin3_next pin3_next 0 v=abs(v(column_next)-3) < 0.5 ? v(code_next) : 3

* single switches on, carries off
bon0c on0c 0 v=0
bon00 on00 0 v=(abs(v(weight_now)-0) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-0) < 0.5 ? 1 : 0)*v(blend)
bon01 on01 0 v=(abs(v(weight_now)-1) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-1) < 0.5 ? 1 : 0)*v(blend)
bon02 on02 0 v=(abs(v(weight_now)-2) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-2) < 0.5 ? 1 : 0)*v(blend)
bon03 on03 0 v=(abs(v(column_now)-0) < 0.5 && v(phase_now) > 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(column_next)-0) < 0.5 && v(phase_next) > 0.5 ? 1 : 0)*v(blend)
bon1c on1c 0 v=0
bon10 on10 0 v=(abs(v(weight_now)-3) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-3) < 0.5 ? 1 : 0)*v(blend)
bon11 on11 0 v=(abs(v(weight_now)-4) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-4) < 0.5 ? 1 : 0)*v(blend)
bon12 on12 0 v=(abs(v(weight_now)-5) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-5) < 0.5 ? 1 : 0)*v(blend)
bon13 on13 0 v=(abs(v(column_now)-1) < 0.5 && v(phase_now) > 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(column_next)-1) < 0.5 && v(phase_next) > 0.5 ? 1 : 0)*v(blend)
bon2c on2c 0 v=0
bon20 on20 0 v=(abs(v(weight_now)-6) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-6) < 0.5 ? 1 : 0)*v(blend)
bon21 on21 0 v=(abs(v(weight_now)-7) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-7) < 0.5 ? 1 : 0)*v(blend)
bon22 on22 0 v=(abs(v(weight_now)-8) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-8) < 0.5 ? 1 : 0)*v(blend)
bon23 on23 0 v=(abs(v(column_now)-2) < 0.5 && v(phase_now) > 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(column_next)-2) < 0.5 && v(phase_next) > 0.5 ? 1 : 0)*v(blend)
bon30 on30 0 v=(abs(v(weight_now)-9) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-9) < 0.5 ? 1 : 0)*v(blend)
bon31 on31 0 v=(abs(v(weight_now)-10) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-10) < 0.5 ? 1 : 0)*v(blend)
bon32 on32 0 v=(abs(v(weight_now)-11) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(weight_next)-11) < 0.5 ? 1 : 0)*v(blend)
bon33 on33 0 v=(abs(v(column_now)-3) < 0.5 && v(phase_now) > 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(column_next)-3) < 0.5 && v(phase_next) > 0.5 ? 1 : 0)*v(blend)

* tap off, every tap pair steering its bleed into OUTN
btapon1 tapon1 0 v=0
btapon2 tapon2 0 v=0
btapon3 tapon3 0 v=0
btap_now tap_now 0 v=0
btap_next tap_next 0 v=0

* test current out of each output
btest test 0 v=(abs(v(now)-64) < 0.5 ? 1 : 0)*(1-v(blend)) + (abs(v(next)-64) < 0.5 ? 1 : 0)*v(blend)
bdrawp outp 0 i=1m*v(test)
bdrawn outn 0 i=1m*v(test)

.include static_drive.inc

* node voltages only, without the devices' internal nodes
.save nointernals

.control
dc vstep 0 76.05 0.1666666666667

* every point, ten digits; the bench reads the whole steps
let whole = v(blend) lt 0.001
let step = v(now)
let p0 = v(pin0_now)
let p1 = v(pin1_now)
let p2 = v(pin2_now)
let p3 = v(pin3_now)
* the switch that is on, as 10 column + bit + 1, 0 for none
let switch = 1*v(on00) + 2*v(on01) + 3*v(on02) + 4*v(on03) + 11*v(on10) + 12*v(on11) + 13*v(on12) + 14*v(on13) + 21*v(on20) + 22*v(on21) + 23*v(on22) + 24*v(on23) + 31*v(on30) + 32*v(on31) + 33*v(on32) + 34*v(on33)
let drawn = v(test)
let high = v(outp)
let low = v(outn)
set wr_singlescale
set wr_vecnames
set numdgt = 10
wrdata model_parameters.txt whole step p0 p1 p2 p3 switch drawn high low
.endc
.end
