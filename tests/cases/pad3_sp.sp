* ----------------------------------------------------------------------------
* pad3_sp.sp  3 dB T attenuator, S-parameters 0.1-20 GHz
* ----------------------------------------------------------------------------
* Series 50 (K-1)/(K+1), shunt 100 K/(K^2-1), K = 10^(3/20).

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50

r1  p1 m  8.549868
r2  m  0  141.9262
r3  m  p2 8.549868

.control
sp lin 200 0.1e9 20e9
* wrs2p takes the reference impedance from a vector Rbase, which sp does not make
let Rbase = 50
wrs2p pad3.s2p
.endc
.end
