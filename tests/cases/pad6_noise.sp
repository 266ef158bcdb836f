* ----------------------------------------------------------------------------
* pad6_noise.sp  6 dB pi attenuator, noise 2-4 GHz
* ----------------------------------------------------------------------------
* The pad sits at .temp, the source resistor at 290 K and the load is noiseless.

vs  src 0 dc 0 ac 1
* ngspice takes a resistor's noise temperature as its instance temp in
* kelvin plus its model's tnom in Celsius, so the port model has tnom = 0
rs  src p1 rport r=50 temp=16.85
.model rport r tnom=0

r1  p1 0  150.4760
r2  p1 p2 37.35188
r3  p2 0  150.4760

rl  p2 0 50 noisy=0
.temp 16.85

.control
noise v(p2) vs lin 21 2e9 4e9
setplot noise1
wrdata pad6_noise.txt inoise_spectrum
set sqrnoise
set wr_vecnames
noise v(p2) vs lin 21 2e9 4e9
setplot noise3
wrdata pad6_noise_sq.txt inoise_spectrum
.endc
.end
