cmpoff: comparator trip point, decision time and supply current, one sample a run
* ----------------------------------------------------------------------------
* cmpoff.sp  comparator offset, decision time and supply current
* ----------------------------------------------------------------------------
* VR is ramped 20 mV either side of k dV = 0.16 V over 20 us. offset_mv is
* (VRP - VRN) - (VKP - VKN) where CMP crosses VDD/2. A second run then steps
* VR from 50 mV below that trip point to 2 mV above it and back from 50 mV
* above to 2 mV below; tdec_ns is the slower of the two decisions.

.param vdd=1.8
.param vcm={vdd-0.33}
.param vk=0.16
.param vst={vk-0.02}
.param vt={vk}

.include "../blocks/comparator.spice"

* supplies, the load buffer on its own
VDD   vdd   0  {vdd}
VDDL  vddl  0  {vdd}

* VR differential: ramp, then steps with 1 ns edges around the trip point vt
VDR   dvr   0  PWL(0 {vst} 1u {vst} 21u {vst+0.04} 21.001u {vt-0.05} 22u {vt-0.05}
+                22.001u {vt+0.002} 22.5u {vt+0.002} 22.501u {vt+0.05} 23u {vt+0.05}
+                23.001u {vt-0.002} 23.5u {vt-0.002})
BRP   rps   0  V={vcm + v(dvr)/2}
BRN   rns   0  V={vcm - v(dvr)/2}

* replica drains, 440 ohm each
RRP   rps   vrp  440
RRN   rns   vrn  440

* divider taps at 1.00 V +- 0.08 V, 5 kohm each
VKPS  kps   0  {1.0 + vk/2}
VKNS  kns   0  {1.0 - vk/2}
RKP   kps   vkp  5k
RKN   kns   vkn  5k

XCMP  vrp vrn vkp vkn cmp vdd 0 comparator

* FSM input load
XLD   cmp 0 0 vddl vddl cmpb sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vrp) v(vrn) v(vkp) v(vkn) v(cmp) i(VDD) v(vdd)

* trip point on the slow ramp
tran 20n 21u
let vhalf = v(vdd)[0]/2
let dvin = v(vrp) - v(vrn) - v(vkp) + v(vkn)
let dvr = v(vrp) - v(vrn)
meas tran tx when v(cmp)=$&vhalf rise=1
meas tran offs find dvin at=tx
meas tran vrtrip find dvr at=tx
meas tran iccr avg i(VDD) from=0.5u to=1u
let offset_mv = offs*1000
let icc_ua = -iccr*1e6
echo "offset_mv = $&offset_mv"
echo "icc_ua = $&icc_ua"

* 2 mV overdrive after 50 mV of the other sign, both directions
* A 1 ns step ceiling: left to its default (the 0.1 ns print step) the
* 23.5 us run takes four times as long, and tdec moves by 0.05 ns.
alterparam vt = $&vrtrip
reset
tran 0.1n 23.5u 20.9u 1n
let vhalf = v(vdd)[0]/2
meas tran trise when v(cmp)=$&vhalf rise=1 from=22u
meas tran tfall when v(cmp)=$&vhalf fall=1 from=23u
let tdec_rise_ns = (trise - 22.0005u)*1e9
let tdec_fall_ns = (tfall - 23.0005u)*1e9
let tdec_ns = tdec_rise_ns
if tdec_fall_ns > tdec_rise_ns
  let tdec_ns = tdec_fall_ns
end
echo "tdec_rise_ns = $&tdec_rise_ns"
echo "tdec_fall_ns = $&tdec_fall_ns"
echo "tdec_ns = $&tdec_ns"
.endc

.end
