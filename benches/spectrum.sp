twill-ladder spectrum: 128-sample sine in bin 29 at 10 GSa/s
.include fixture.inc
.include spectrum_stimulus.inc

.param period=100p launch=1n tstop=15.7n
* each code changes 60 ps after the rising CKP-CKN crossing, inside the pins' setup and hold window
.param clock_phase=40p pin_code=3 tap_code=0

.save v(outp) v(outn)
* A step of 4.5 ps or more can stall Newton in the clock tree for good, so steps are held to 2.5 ps
* (design notes, stops with 'timestep too small').
.tran 5p {tstop} 0 2.5p

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(outp) - v(outn)
wrdata spectrum.txt vdiff
* batch mode would run the dot analysis a second time after this block
quit
.endc
.end
