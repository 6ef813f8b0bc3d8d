twill-ladder transfer: the whole macro at 10 GSa/s
.include fixture.inc
.include transfer_stimulus.inc

.param period=100p launch=1n tstop=14.7n
* each code is valid at the pins from the rising CKP-CKN crossing to 60 ps after it, its complement
* fills the rest of the period, so setup (0 ps) and hold (60 ps) are both at their limits
.param clock_phase=0p pin_code=3 tap_code=0

.save v(outp) v(outn) i(vcc)
* A step of 4.5 ps or more can stall Newton in the clock tree for good, so steps are held to 2.5 ps
* (design notes, stops with 'timestep too small').
.tran 5p {tstop} 0 2.5p
.meas tran supply_current avg i(vcc) from=1n to=14.7n
.meas tran power_mw param='-1000*vdd*supply_current'

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(outp) - v(outn)
wrdata transfer.txt vdiff
* batch mode would run the dot analysis a second time after this block
quit
.endc
.end
