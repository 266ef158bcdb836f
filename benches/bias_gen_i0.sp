bias_gen_i0: I0 of the constant-gm generator into trim_dac's reference diode
* ----------------------------------------------------------------------------
* bias_gen_i0.sp  I0 after a supply ramp, into the IP's load
* ----------------------------------------------------------------------------
* The supply rises in 1 us (an operating point alone can settle in the
* generator's zero-current state); I0 sinks from the load it has in the IP,
* a copy of trim_dac's reference diode MP0 to VDD. i0_ua is I0 averaged
* from 5 us to 6 us after the ramp; v_i0 is the diode's node there.

.param vdd=1.8

.include "../blocks/bias_gen.spice"

* supply
Vsup  vdd   0  PWL(0 0 1u {vdd})

* generator; Vi0 reads I0
Xbg   i0    vdd 0 bias_gen
Vi0   iref  i0  0
XMP0  iref  iref vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=50 nf=25 AD=7.54 AS=7.54 PD=59.54 PS=59.54 ; trim_dac's MP0

.control
set num_threads=1
save i(vi0) v(iref)
tran 5n 7u
meas tran i0_avg avg i(vi0) from=6u to=7u
meas tran v_i0 avg v(iref) from=6u to=7u
let i0_ua = i0_avg * 1e6
echo "i0_ua = $&i0_ua"
.endc

.end
