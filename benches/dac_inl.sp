dac_inl: trim DAC tail current over the 32 codes, integral non-linearity
* ----------------------------------------------------------------------------
* dac_inl.sp  trim DAC integral non-linearity at the replica tail
* ----------------------------------------------------------------------------
* One DC sweep of the code, 0 to 31. The output is read where the IP uses
* it: a copy of stage1's replica tail MT on ITAIL, its drain held at 0.35 V.
* inl_lsb is the worst |I - line| over the codes, the line through codes 0
* and 31, in LSB = (I31 - I0)/31. bitK_ratio is the step that code 2^K adds
* over code 0 against the step of code 1, bit 0's (ideal 2^K); bit0_step_ua
* is that step.

.param vdd=1.8

.include "../blocks/trim_dac.spice"

* supply; the host's 10 uA sink on IREF
VDD   vdd   0  {vdd}
IREF  iref  0  10u
RIRF  iref  0  10meg

* code word: bit k of the swept value, driven by kit buffers
VCODE ncode 0  0
BC4   c4s   0  V={vdd*(floor(v(ncode)/16+0.001) - 2*floor(v(ncode)/32+0.001))}
BC3   c3s   0  V={vdd*(floor(v(ncode)/8+0.001)  - 2*floor(v(ncode)/16+0.001))}
BC2   c2s   0  V={vdd*(floor(v(ncode)/4+0.001)  - 2*floor(v(ncode)/8+0.001))}
BC1   c1s   0  V={vdd*(floor(v(ncode)/2+0.001)  - 2*floor(v(ncode)/4+0.001))}
BC0   c0s   0  V={vdd*(floor(v(ncode)+0.001)    - 2*floor(v(ncode)/2+0.001))}
XB4   c4s   0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
XB3   c3s   0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
XB2   c2s   0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
XB1   c1s   0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
XB0   c0s   0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

XDUT  iref code4 code3 code2 code1 code0 vb1 vb2 vc2 itail vdd 0 trim_dac

* loads as in the IP: gate feeds into M1 and M2, M3's gate, no DC load
XRB1  g1    vb1 0 sky130_fd_pr__res_high_po w=1.41 l=20 ; stage1's RB1
CG1   g1    0  0.9p
XRB2  g2    vb2 0 sky130_fd_pr__res_high_po w=1.41 l=20 ; stage2's RB2
CG2   g2    0  0.6p
CC2   vc2   0  2p

* replica tail copy, drain held near 0.35 V
VST   sts   0  0.35
VMT   sts   st 0
XMT   st    itail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=288 nf=72 AD=41.76 AS=42.92 PD=308.88 PS=317.46 ; stage1's MT

.control
set num_threads=1
save i(VMT) v(ncode) v(itail) v(vb1)
dc VCODE 0 31 1
let it = i(VMT)
* a short sweep would be read at clamped indices: no figures then
let points = length(it)
if points = 32
  let lsb = (it[31] - it[0])/31
  let line = it[0] + lsb*v(ncode)
  let inl = (it - line)/lsb
  let inl_lsb = vecmax(abs(inl))
  let dnl = (it[1,31] - it[0,30])/lsb - 1
  let dnl_lsb = vecmax(abs(dnl))
  let itail_code0_ua = it[0]*1e6
  let itail_code31_ua = it[31]*1e6
  let span_ratio = it[31]/it[0]
  let bit0_step_ua = (it[1] - it[0])*1e6
  let bit1_ratio = (it[2] - it[0])/(it[1] - it[0])
  let bit2_ratio = (it[4] - it[0])/(it[1] - it[0])
  let bit3_ratio = (it[8] - it[0])/(it[1] - it[0])
  let bit4_ratio = (it[16] - it[0])/(it[1] - it[0])
  echo "inl_lsb = $&inl_lsb"
  echo "dnl_lsb = $&dnl_lsb"
  echo "itail_code0_ua = $&itail_code0_ua"
  echo "itail_code31_ua = $&itail_code31_ua"
  echo "span_ratio = $&span_ratio"
  echo "bit0_step_ua = $&bit0_step_ua"
  echo "bit1_ratio = $&bit1_ratio"
  echo "bit2_ratio = $&bit2_ratio"
  echo "bit3_ratio = $&bit3_ratio"
  echo "bit4_ratio = $&bit4_ratio"
else
  echo "Error: dac_inl swept $&points codes, not 32"
end
.endc

.end
