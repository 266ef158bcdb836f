startup: I0 generator with the trim DAC on a 1 us and a 100 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp  start-up and temperature law of bias_gen
* ----------------------------------------------------------------------------
* settle_us is the time from the end of the ramp until I0 stays within 2 %
* of its value 5 us later (0 where it is already there), the worse of the
* two ramps; servo_settle_us is the same for VB1, which the MB1 servo
* drives, and servo_error_mv is X - Y at the end of each ramp's run, the
* worse of the two. i0_ratio is I0(105 C)/I0(-40 C) at this corner's process and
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

* stage loads: M1's and M2's gates through their 4.9 kohm feeds, each gate
* with its device and, through LG or from D1, its 6 pF coupling MIM
XRB1  g1  vb1 0 sky130_fd_pr__res_high_po w=1.41 l=20 ; stage1's RB1
CG1   g1  0  6.6p
XRB2  g2  vb2 0 sky130_fd_pr__res_high_po w=1.41 l=20 ; stage2's RB2
CG2   g2  0  6.6p

.control
tran 2n 6u
let i0 = i(vi0)
meas tran i0_end find i0 at=6u
let err = abs(i0 / i0_end - 1)
meas tran t_fast when err=0.02 cross=last
let late_fast = (t_fast - 1u) * 1e6
let settle_fast = abs(late_fast) * (late_fast gt 0)
set fast = $&settle_fast
meas tran vb1_fast find v(vb1) at=6u
let err_vb1 = abs(v(vb1) / vb1_fast - 1)
meas tran tv_fast when err_vb1=0.02 cross=last
let late_vb1 = (tv_fast - 1u) * 1e6
let servo_fast = abs(late_vb1) * (late_vb1 gt 0)
set servo = $&servo_fast
let dxy = v(xdac.x) - v(xdac.y)
meas tran dxy_fast find dxy at=6u
set dxyf = $&dxy_fast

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
meas tran vb1_slow find v(vb1) at=105u
let err_vb1 = abs(v(vb1) / vb1_slow - 1)
meas tran tv_slow when err_vb1=0.02 cross=last
let late_vb1 = (tv_slow - 100u) * 1e6
let servo_slow = abs(late_vb1) * (late_vb1 gt 0)
let servo_fast = $servo
let servo_settle = servo_fast * (servo_fast ge servo_slow) + servo_slow * (servo_slow gt servo_fast)
let dxy = v(xdac.x) - v(xdac.y)
meas tran dxy_slow find dxy at=105u
let dxy_fast = $dxyf
let servo_error = 1e3 * (abs(dxy_fast) * (abs(dxy_fast) ge abs(dxy_slow)) + abs(dxy_slow) * (abs(dxy_slow) gt abs(dxy_fast)))
let vb1_mv = vb1_slow * 1e3
echo servo_settle_us = $&servo_settle
echo servo_error_mv = $&servo_error
echo vb1_mv = $&vb1_mv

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
