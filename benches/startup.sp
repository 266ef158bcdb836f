startup: I0 generator with the trim DAC on a 1 us and a 100 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp  start-up and temperature law of bias_gen
* ----------------------------------------------------------------------------
* settle_us is the time from the end of the ramp until I0 stays within 2 %
* of its value 5 us later (0 where it is already there), the worse of the
* two ramps. i0_ratio is I0(105 C)/I0(-40 C) at this corner's process and
* supply, each from a 1 us ramp; the operating point alone can settle in the
* generator's zero-current state.

.param vdd=1.8
.param tramp=1u

.include "../blocks/bias_gen.spice"
.include "../blocks/trim_dac.spice"

* supply
Vsup  vsup  0  PWL(0 0 {tramp} {vdd})
Rsup  vsup  vdd 0.05

* code 12, from kit buffers
Vhi   hi    0  PWL(0 0 {tramp} {vdd})
Xb4   0  0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xb3   hi 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb2   hi 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb1   0  0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb0   0  0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* generator into the DAC's reference diode; Vi0 reads I0
Xbg   i0 vdd 0 bias_gen
Vi0   iref i0 0
Xdac  iref code4 code3 code2 code1 code0 vb1 vb2 vc2 itail vdd 0 trim_dac

* stage loads at DC: M1's and M2's gates through their 4.9 kohm feeds only
Cvb1  vb1 0 1p
Cvb2  vb2 0 1p

.control
tran 2n 6u
let i0 = i(vi0)
meas tran i0_end find i0 at=6u
let err = abs(i0 / i0_end - 1)
meas tran t_fast when err=0.02 cross=last
let late_fast = (t_fast - 1u) * 1e6
let settle_fast = abs(late_fast) * (late_fast gt 0)
set fast = $&settle_fast

alterparam tramp=100u
reset
tran 20n 105u
let i0 = i(vi0)
meas tran i0_slow find i0 at=105u
let err = abs(i0 / i0_slow - 1)
meas tran t_slow when err=0.02 cross=last
let late_slow = (t_slow - 100u) * 1e6
let settle_slow = abs(late_slow) * (late_slow gt 0)
let settle_fast = $fast
let settle = settle_fast * (settle_fast ge settle_slow) + settle_slow * (settle_slow gt settle_fast)
let i0_ua = i0_slow * 1e6
echo settle_fast_us = $&settle_fast
echo settle_slow_us = $&settle_slow
echo settle_us = $&settle
echo i0_ua = $&i0_ua

alterparam tramp=1u
reset
option temp=-40
tran 2n 4u
meas tran i0_cold find i(vi0) at=4u
set cold = $&i0_cold
option temp=105
tran 2n 4u
meas tran i0_hot find i(vi0) at=4u
let i0_cold = $cold
let i0_ratio = i0_hot / i0_cold
echo i0_ratio = $&i0_ratio
.endc
.end
