* ----------------------------------------------------------------------------
* pad6_sp.sp  6 dB pi attenuator, S-parameters 0.1-20 GHz
* ----------------------------------------------------------------------------
* Shunt 50 (K+1)/(K-1), series 50 (K^2-1)/(2K), K = 10^(6/20).

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50

r1  p1 0  150.4760
r2  p1 p2 37.35188
r3  p2 0  150.4760

.control
sp lin 200 0.1e9 20e9
* wrs2p takes the reference impedance from a vector Rbase, which sp does not make
let Rbase = 50
wrs2p pad6.s2p
.endc
.end
