stage2_rf: stage-2 gain at 3 GHz between 50-ohm ports, from .sp
* ----------------------------------------------------------------------------
* stage2_rf.sp  stage-2 S21 at 3 GHz between 50-ohm ports
* ----------------------------------------------------------------------------
* Port 1 drives G2 through the interstage MIM (as CC), port 2 takes D2
* through the output MIM (as CO); LD = 1 nH with its Q = 8 loss. VB2 and
* VC2 come from the trim_dac copy: MB2/MB3 = M2/M3 / 58 fed 14 units and
* the VC2 diode fed 2 units, code 12 (8.8 uA a unit), each from a current
* source with the PMOS cascode's output resistance beside it.

.param vdd=1.8
.param iunit=8.8u

.include "../blocks/stage2.spice"

* supplies: the stage apart from its bias, so i(VDDS) is the stage current
VDDS  vdd   0  {vdd}
VDDB  vddb  0  {vdd}

* stage-2 reference, as in trim_dac
IB2   vddb  vb2  {14*iunit}
RB2P  vddb  vb2  1meg
XMB3  vb2   vc2  z    0  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
XMB2  z     vb2  0    0  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
XCB2  vb2   0    sky130_fd_pr__cap_mim_m3_1 w=22 l=22
IC2   vddb  vc2  {2*iunit}
RC2P  vddb  vc2  1meg
XMC2  vc2   vc2  0    0  sky130_fd_pr__nfet_01v8 L=2 W=1.5 nf=1 AD=0.435 AS=0.435 PD=3.58 PS=3.58

* input port through the interstage coupling MIM
VP1   p1    0    dc 0 ac 1 portnum 1 z0 50
XCC   p1    g2   sky130_fd_pr__cap_mim_m3_1 w=55 l=55

XDUT  g2 d2 vb2 vc2 vdd 0 stage2

* off-core load inductor, Q = 8 at 3 GHz
LLD   vdd   ld1  1n
RLD   ld1   d2   {6.2832*3e9*1n/8}

* output port through the output block MIM
XCO   d2    p2   sky130_fd_pr__cap_mim_m3_1 w=55 l=55
VP2   p2    0    dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
let id_ma = -i(vdds)*1000
let vd2 = v(d2)
let vg2 = v(g2)
let vc2v = v(vc2)
echo "id_ma = $&id_ma"
echo "vd2 = $&vd2"
echo "vg2 = $&vg2"
echo "vc2 = $&vc2v"
sp lin 21 2e9 4e9
let s21_db = db(s_2_1)
meas sp s21_3g_db find s21_db at=3e9
meas sp s21_2g_db find s21_db at=2e9
meas sp s21_4g_db find s21_db at=4e9
.endc

.end
