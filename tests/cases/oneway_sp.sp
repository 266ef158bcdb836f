* ----------------------------------------------------------------------------
* oneway_sp.sp  one-way transconductor, S-parameters 0.1-20 GHz
* ----------------------------------------------------------------------------
* Test network only: gm = 0.1265 S into 50 || 50 gives |S21| = gm 25, near
* 10 dB, and 10 kohm across the ports leaves about -52 dB of reverse.

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50

rin  p1 0  50
gfw  p2 0  p1 0 0.1265
rout p2 0  50
rrev p1 p2 10k

.control
sp lin 200 0.1e9 20e9
* wrs2p takes the reference impedance from a vector Rbase, which sp does not make
let Rbase = 50
wrs2p oneway.s2p
.endc
.end
