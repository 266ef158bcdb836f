cal: power-up calibration, then an override sweep of all 64 code and swap words
* ----------------------------------------------------------------------------
* cal.sp  power-up trim search and the 32-code DC sweep
* ----------------------------------------------------------------------------
* The search runs from reset release (2 us) to DONE (<= 4.6 us). From 6 us
* the override steps through word n = {swap, code} every 200 ns; at 18.9 us
* OVR falls and the search runs again. post reads cal.dat and prints the
* figures.

.param vdd=1.8 vref_pin=1.2 tovr=6u tone=0 ftone=3e9 tdelay=0
.include "rig.inc"

.tran 1n 22.6u
* KLU: the same figures as Sparse 1.3, in about four fifths of the time
.options method=gear klu

.control
run
let residual = v(xip.vrp) - v(xip.vrn) - v(xip.vkp) + v(xip.vkn)
let power = v(vsup) * i(vsup)
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(swap) v(cmp) v(ovr) v(rstn) residual power
.endc
.end
