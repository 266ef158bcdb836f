stage1_dc: replica gain gm_r RS of stage1 at code 12's tail current
* ----------------------------------------------------------------------------
* stage1_dc.sp  replica gain and input-stage bias of stage1 at DC
* ----------------------------------------------------------------------------
* Fed as in the IP at code 12: ITAIL from a copy of trim_dac's tail diode
* XMTD on 7 bank units (61.6 uA), VB1 from a copy of MB1 = M1/48 on 14
* units (123 uA), VIP/VIN from divider taps at 1.0 V through 5 kohm. The
* swap pass is the second operating point: gm_r_rs is the slope over
* +-50 mV, so the replica's offset cancels as in the trim search.
* MB1 here has no cascode, so its VDS is its VGS (~0.68 V) against D1's
* ~1.0 V and M1 runs ~20% above the IP's 6.2 mA; the row does not use M1.

.param vdd=1.8
.param itail=61.6u ib1=123.2u vd=0.05

* supply
VDD   vdd  0  {vdd}

* tail diode, bank units as a source with the cascode's output resistance
ITL   vdd  itail {itail}
RTL   vdd  itail 2meg
XMTD  itail itail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=3 AD=2.32 AS=2.32 PD=17.16 PS=17.16 ; MT/24

* M1's bias reference, a diode at M1's finger
IB1   vdd  vb1  {ib1}
RB1S  vdd  vb1  2meg
XMB1  vb1  vb1  0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16 ; M1/48

* divider taps, 5 kohm each
VIPS  vips 0  {1.0 + vd/2}
VINS  vins 0  {1.0 - vd/2}
RIP   vips vip 5k
RIN   vins vin 5k

* off-core inductor losses at DC
RPK   vdd  pk1 4
VS1M  s1   s1m 0
RS1   s1m  0   0.3

* comparator gates on VRP/VRN draw no DC current
XDUT  g1 s1 d1 vb1 itail vip vin vrp vrn pk1 vdd 0 stage1

.control
set num_threads=1
save v(vrp) v(vrn) v(vip) v(vin) v(d1) v(g1) v(itail) i(VS1M) i(VDD)

* divider as in pass 1, then swapped as in pass 2
op
let dout1 = v(vrp) - v(vrn)
let din1 = v(vip) - v(vin)
let cm1 = (v(vrp) + v(vrn))/2
let im1 = i(VS1M)
let vd1 = v(d1)
let vg1 = v(g1)
let idd = -i(VDD)
alterparam vd = -0.05
reset
op
let dout2 = v(vrp) - v(vrn)
let din2 = v(vip) - v(vin)

let gm_r_rs = (op1.dout1 - dout2)/(op1.din1 - din2)
let i_m1_ma = 1000*op1.im1
let vd1 = op1.vd1
let vg1 = op1.vg1
let vrcm = op1.cm1
let i_dd_ma = 1000*op1.idd
echo "gm_r_rs = $&gm_r_rs"
echo "i_m1_ma = $&i_m1_ma"
echo "v_d1 = $&vd1"
echo "v_g1 = $&vg1"
echo "v_rcm = $&vrcm"
echo "i_dd_ma = $&i_dd_ma"
.endc

.end
