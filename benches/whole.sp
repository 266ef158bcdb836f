whole: power-up, calibration, then a -40 dBm 3 GHz tone through the IP
* ----------------------------------------------------------------------------
* whole.sp  whole-IP transient, calibration then amplification
* ----------------------------------------------------------------------------
* DONE rises by 4.6 us; the tone starts at 5 us and post fits its 3 GHz
* component over the last 6 periods at RFOUT.

.param vdd=1.8 vref_pin=1.2 tovr=1 tone=6.3246m ftone=3e9 tdelay=5u
.include "rig.inc"

.tran 0.1n 5.012u
* KLU: the same figures as Sparse 1.3, in about four fifths of the time
.options method=gear klu

.control
run
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(rfout) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
