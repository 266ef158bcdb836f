* ----------------------------------------------------------------------------
* pad3_noise.sp  3 dB T attenuator, noise 2-4 GHz
* ----------------------------------------------------------------------------
* The pad sits at .temp, the source resistor at 290 K and the load is noiseless.

vs  src 0 dc 0 ac 1
* ngspice takes a resistor's noise temperature as its instance temp in
* kelvin plus its model's tnom in Celsius, so the port model has tnom = 0
rs  src p1 rport r=50 temp=16.85
.model rport r tnom=0

r1  p1 m  8.549868
r2  m  0  141.9262
r3  m  p2 8.549868

rl  p2 0 50 noisy=0
.temp 16.85

.control
noise v(p2) vs lin 21 2e9 4e9
setplot noise1
wrdata pad3_noise.txt inoise_spectrum
set sqrnoise
set wr_vecnames
noise v(p2) vs lin 21 2e9 4e9
setplot noise3
wrdata pad3_noise_sq.txt inoise_spectrum
.endc
.end
