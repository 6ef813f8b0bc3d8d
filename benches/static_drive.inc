* twill-ladder static drive: bias, pre-drivers, core, tap and loads, with each column's pin code on
* pin<k>_now and pin<k>_next, each switch state (0 off, 1 on) on on<k><bit>, the tap code on tap_now and
* tap_next, and each tap pair's delayed t_k on tapon<k> from the bench, for sweep steps 0 to last_step (the
* cells come from the netlist that signoff supplies)

* supply
vcc vcc 0 {vdd}

* reference current, 1 Mohm and 1 pF source
iref 0 iref 200u
rref iref 0 1meg
cref iref 0 1p

* sweep steps 0 to last_step, the inputs blend from step n to step n + 1 over the first five sixths
vstep step 0 0
rstep step 0 1meg
bnow now 0 v=floor(v(step)+1e-3)
bnext next 0 v=min(v(now)+1, {last_step})
bblend blend 0 v=min(1, 1.2*(v(step)-v(now)))

* current-setting pins through 1 kohm, each column its own code
bpin00 pin00 0 v={vdig}*((floor((v(pin0_now)+0.5)/1)-2*floor((v(pin0_now)+0.5)/2))*(1-v(blend)) + (floor((v(pin0_next)+0.5)/1)-2*floor((v(pin0_next)+0.5)/2))*v(blend))
bpin01 pin01 0 v={vdig}*((floor((v(pin0_now)+0.5)/2)-2*floor((v(pin0_now)+0.5)/4))*(1-v(blend)) + (floor((v(pin0_next)+0.5)/2)-2*floor((v(pin0_next)+0.5)/4))*v(blend))
bpin02 pin02 0 v={vdig}*((floor((v(pin0_now)+0.5)/4)-2*floor((v(pin0_now)+0.5)/8))*(1-v(blend)) + (floor((v(pin0_next)+0.5)/4)-2*floor((v(pin0_next)+0.5)/8))*v(blend))
bpin10 pin10 0 v={vdig}*((floor((v(pin1_now)+0.5)/1)-2*floor((v(pin1_now)+0.5)/2))*(1-v(blend)) + (floor((v(pin1_next)+0.5)/1)-2*floor((v(pin1_next)+0.5)/2))*v(blend))
bpin11 pin11 0 v={vdig}*((floor((v(pin1_now)+0.5)/2)-2*floor((v(pin1_now)+0.5)/4))*(1-v(blend)) + (floor((v(pin1_next)+0.5)/2)-2*floor((v(pin1_next)+0.5)/4))*v(blend))
bpin12 pin12 0 v={vdig}*((floor((v(pin1_now)+0.5)/4)-2*floor((v(pin1_now)+0.5)/8))*(1-v(blend)) + (floor((v(pin1_next)+0.5)/4)-2*floor((v(pin1_next)+0.5)/8))*v(blend))
bpin20 pin20 0 v={vdig}*((floor((v(pin2_now)+0.5)/1)-2*floor((v(pin2_now)+0.5)/2))*(1-v(blend)) + (floor((v(pin2_next)+0.5)/1)-2*floor((v(pin2_next)+0.5)/2))*v(blend))
bpin21 pin21 0 v={vdig}*((floor((v(pin2_now)+0.5)/2)-2*floor((v(pin2_now)+0.5)/4))*(1-v(blend)) + (floor((v(pin2_next)+0.5)/2)-2*floor((v(pin2_next)+0.5)/4))*v(blend))
bpin22 pin22 0 v={vdig}*((floor((v(pin2_now)+0.5)/4)-2*floor((v(pin2_now)+0.5)/8))*(1-v(blend)) + (floor((v(pin2_next)+0.5)/4)-2*floor((v(pin2_next)+0.5)/8))*v(blend))
bpin30 pin30 0 v={vdig}*((floor((v(pin3_now)+0.5)/1)-2*floor((v(pin3_now)+0.5)/2))*(1-v(blend)) + (floor((v(pin3_next)+0.5)/1)-2*floor((v(pin3_next)+0.5)/2))*v(blend))
bpin31 pin31 0 v={vdig}*((floor((v(pin3_now)+0.5)/2)-2*floor((v(pin3_now)+0.5)/4))*(1-v(blend)) + (floor((v(pin3_next)+0.5)/2)-2*floor((v(pin3_next)+0.5)/4))*v(blend))
bpin32 pin32 0 v={vdig}*((floor((v(pin3_now)+0.5)/4)-2*floor((v(pin3_now)+0.5)/8))*(1-v(blend)) + (floor((v(pin3_next)+0.5)/4)-2*floor((v(pin3_next)+0.5)/8))*v(blend))
rp00 pin00 p00 1k
rp01 pin01 p01 1k
rp02 pin02 p02 1k
rp10 pin10 p10 1k
rp11 pin11 p11 1k
rp12 pin12 p12 1k
rp20 pin20 p20 1k
rp21 pin21 p21 1k
rp22 pin22 p22 1k
rp30 pin30 p30 1k
rp31 pin31 p31 1k
rp32 pin32 p32 1k

xbias iref p00 p01 p02 p10 p11 p12 p20 p21 p22 p30 p31 p32 vb0 vb1 vb2 vb3 vbn vcc 0 bias

* pre-driver inputs at the follower pair's L2 levels through 50 ohm
.param level_high={vdd-0.85} level_low={vdd-1.15}
bi0cp i0cp_source 0 v={level_low} + 0.3*v(on0c)
bi0cn i0cn_source 0 v={level_high} - 0.3*v(on0c)
bi00p i00p_source 0 v={level_low} + 0.3*v(on00)
bi00n i00n_source 0 v={level_high} - 0.3*v(on00)
bi01p i01p_source 0 v={level_low} + 0.3*v(on01)
bi01n i01n_source 0 v={level_high} - 0.3*v(on01)
bi02p i02p_source 0 v={level_low} + 0.3*v(on02)
bi02n i02n_source 0 v={level_high} - 0.3*v(on02)
bi03p i03p_source 0 v={level_low} + 0.3*v(on03)
bi03n i03n_source 0 v={level_high} - 0.3*v(on03)
bi1cp i1cp_source 0 v={level_low} + 0.3*v(on1c)
bi1cn i1cn_source 0 v={level_high} - 0.3*v(on1c)
bi10p i10p_source 0 v={level_low} + 0.3*v(on10)
bi10n i10n_source 0 v={level_high} - 0.3*v(on10)
bi11p i11p_source 0 v={level_low} + 0.3*v(on11)
bi11n i11n_source 0 v={level_high} - 0.3*v(on11)
bi12p i12p_source 0 v={level_low} + 0.3*v(on12)
bi12n i12n_source 0 v={level_high} - 0.3*v(on12)
bi13p i13p_source 0 v={level_low} + 0.3*v(on13)
bi13n i13n_source 0 v={level_high} - 0.3*v(on13)
bi2cp i2cp_source 0 v={level_low} + 0.3*v(on2c)
bi2cn i2cn_source 0 v={level_high} - 0.3*v(on2c)
bi20p i20p_source 0 v={level_low} + 0.3*v(on20)
bi20n i20n_source 0 v={level_high} - 0.3*v(on20)
bi21p i21p_source 0 v={level_low} + 0.3*v(on21)
bi21n i21n_source 0 v={level_high} - 0.3*v(on21)
bi22p i22p_source 0 v={level_low} + 0.3*v(on22)
bi22n i22n_source 0 v={level_high} - 0.3*v(on22)
bi23p i23p_source 0 v={level_low} + 0.3*v(on23)
bi23n i23n_source 0 v={level_high} - 0.3*v(on23)
bi30p i30p_source 0 v={level_low} + 0.3*v(on30)
bi30n i30n_source 0 v={level_high} - 0.3*v(on30)
bi31p i31p_source 0 v={level_low} + 0.3*v(on31)
bi31n i31n_source 0 v={level_high} - 0.3*v(on31)
bi32p i32p_source 0 v={level_low} + 0.3*v(on32)
bi32n i32n_source 0 v={level_high} - 0.3*v(on32)
bi33p i33p_source 0 v={level_low} + 0.3*v(on33)
bi33n i33n_source 0 v={level_high} - 0.3*v(on33)
ri0cp i0cp_source i0cp 50
ri0cn i0cn_source i0cn 50
ri00p i00p_source i00p 50
ri00n i00n_source i00n 50
ri01p i01p_source i01p 50
ri01n i01n_source i01n 50
ri02p i02p_source i02p 50
ri02n i02n_source i02n 50
ri03p i03p_source i03p 50
ri03n i03n_source i03n 50
ri1cp i1cp_source i1cp 50
ri1cn i1cn_source i1cn 50
ri10p i10p_source i10p 50
ri10n i10n_source i10n 50
ri11p i11p_source i11p 50
ri11n i11n_source i11n 50
ri12p i12p_source i12p 50
ri12n i12n_source i12n 50
ri13p i13p_source i13p 50
ri13n i13n_source i13n 50
ri2cp i2cp_source i2cp 50
ri2cn i2cn_source i2cn 50
ri20p i20p_source i20p 50
ri20n i20n_source i20n 50
ri21p i21p_source i21p 50
ri21n i21n_source i21n 50
ri22p i22p_source i22p 50
ri22n i22n_source i22n 50
ri23p i23p_source i23p 50
ri23n i23n_source i23n 50
ri30p i30p_source i30p 50
ri30n i30n_source i30n 50
ri31p i31p_source i31p 50
ri31n i31n_source i31n 50
ri32p i32p_source i32p 50
ri32n i32n_source i32n 50
ri33p i33p_source i33p 50
ri33n i33n_source i33n 50

xdrive0c i0cp i0cn s0cp s0cn vbn vcc 0 predriver
xdrive00 i00p i00n s00p s00n vbn vcc 0 predriver
xdrive01 i01p i01n s01p s01n vbn vcc 0 predriver
xdrive02 i02p i02n s02p s02n vbn vcc 0 predriver
xdrive03 i03p i03n s03p s03n vbn vcc 0 predriver
xdrive1c i1cp i1cn s1cp s1cn vbn vcc 0 predriver
xdrive10 i10p i10n s10p s10n vbn vcc 0 predriver
xdrive11 i11p i11n s11p s11n vbn vcc 0 predriver
xdrive12 i12p i12n s12p s12n vbn vcc 0 predriver
xdrive13 i13p i13n s13p s13n vbn vcc 0 predriver
xdrive2c i2cp i2cn s2cp s2cn vbn vcc 0 predriver
xdrive20 i20p i20n s20p s20n vbn vcc 0 predriver
xdrive21 i21p i21n s21p s21n vbn vcc 0 predriver
xdrive22 i22p i22n s22p s22n vbn vcc 0 predriver
xdrive23 i23p i23n s23p s23n vbn vcc 0 predriver
xhold s3cp s3cn vbn vcc 0 carry_hold
xdrive30 i30p i30n s30p s30n vbn vcc 0 predriver
xdrive31 i31p i31n s31p s31n vbn vcc 0 predriver
xdrive32 i32p i32n s32p s32n vbn vcc 0 predriver
xdrive33 i33p i33n s33p s33n vbn vcc 0 predriver

* tap: pins, reference, pre-drivers, tails and quad
btap0 tapbit0 0 v={vdig}*((floor((v(tap_now)+0.5)/1)-2*floor((v(tap_now)+0.5)/2))*(1-v(blend)) + (floor((v(tap_next)+0.5)/1)-2*floor((v(tap_next)+0.5)/2))*v(blend))
btap1 tapbit1 0 v={vdig}*((floor((v(tap_now)+0.5)/2)-2*floor((v(tap_now)+0.5)/4))*(1-v(blend)) + (floor((v(tap_next)+0.5)/2)-2*floor((v(tap_next)+0.5)/4))*v(blend))
btap2 tapbit2 0 v={vdig}*((floor((v(tap_now)+0.5)/4)-2*floor((v(tap_now)+0.5)/8))*(1-v(blend)) + (floor((v(tap_next)+0.5)/4)-2*floor((v(tap_next)+0.5)/8))*v(blend))
rtap0 tapbit0 tap0 1k
rtap1 tapbit1 tap1 1k
rtap2 tapbit2 tap2 1k
xtapref iref vbt vcc 0 tap_reference
bti1p ti1p_source 0 v={level_low} + 0.3*v(tapon1)
bti1n ti1n_source 0 v={level_high} - 0.3*v(tapon1)
bti2p ti2p_source 0 v={level_low} + 0.3*v(tapon2)
bti2n ti2n_source 0 v={level_high} - 0.3*v(tapon2)
bti3p ti3p_source 0 v={level_low} + 0.3*v(tapon3)
bti3n ti3n_source 0 v={level_high} - 0.3*v(tapon3)
rti1p ti1p_source ti1p 50
rti1n ti1n_source ti1n 50
rti2p ti2p_source ti2p 50
rti2n ti2n_source ti2n 50
rti3p ti3p_source ti3p 50
rti3n ti3n_source ti3n 50
xtapdrive1 ti1p ti1n ts1p ts1n vbn vcc 0 tap_predriver
xtapdrive2 ti2p ti2n ts2p ts2n vbn vcc 0 tap_predriver
xtapdrive3 ti3p ti3n ts3p ts3n vbn vcc 0 tap_predriver
xtail1 te1 vbt tap0 tap1 tap2 0 tap_tail
xtail2 te2 vbt tap0 tap1 tap2 0 tap_tail
xtail3 te3 vbt tap0 tap1 tap2 0 tap_tail

xcore s0cp s0cn s00p s00n s01p s01n s02p s02n s03p s03n s1cp s1cn s10p s10n s11p s11n s12p s12n s13p s13n s2cp s2cn s20p s20n s21p s21n s22p s22n s23p s23n s3cp s3cn s30p s30n s31p s31n s32p s32n s33p s33n ts1p ts1n ts2p ts2n ts3p ts3n te1 te2 te3 vb0 vb1 vb2 vb3 outp outn vcc 0 core

* loads, 50 ohm to VCC and 100 fF of pad on each side
rloadp outp vcc 50
rloadn outn vcc 50
cpadp outp 0 100f
cpadn outn 0 100f
