twill-ladder tap: a PAM-4 burst with every symbol pair at TAP = 7, every pin at code 7
.include fixture.inc
.include tap_stimulus.inc

.param period=100p launch=1n tstop=3.9n
* codes are valid at the pins from the rising CKP-CKN crossing to 60 ps after it, as in the transfer bench
.param clock_phase=0p pin_code=7 tap_code=7

.save v(outp) v(outn) i(vcc)
* A step of 4.5 ps or more can stall Newton in the clock tree for good, so steps are held to 2.5 ps
* (design notes, stops with 'timestep too small').
.tran 5p {tstop} 0 2.5p
.meas tran supply_current avg i(vcc) from=1n to=3.9n
.meas tran power_mw param='-1000*vdd*supply_current'

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(outp) - v(outn)
wrdata tap.txt vdiff
* batch mode would run the dot analysis a second time after this block
quit
.endc
.end
