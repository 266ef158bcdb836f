ref_divider_k: divider step ratio k at SWAP = 0 and SWAP = 1
* ----------------------------------------------------------------------------
* ref_divider_k.sp  step ratio k = (VKP - VKN)/(VIP - VIN) of the divider
* ----------------------------------------------------------------------------
* A DC sweep of SWAP over its two states, driven by a kit buffer. VREF at
* 1.20 V; the outputs carry only the comparator's gates, no DC load (3 pF
* each, for a transient of the same deck). k is taken from magnitudes, the
* signs checked apart: at SWAP = 0 both steps are positive, at SWAP = 1 both
* negative. k_err_pct is the worst |k/(19/7) - 1| of the two states in %,
* or 100 when a sign is wrong; dv_mv is VIP - VIN at SWAP = 0, dvk_mv
* VKP - VKN there, vcm the outputs' common mode.

.param vdd=1.8

.include "../blocks/ref_divider.spice"

* supply and reference
VDD   vdd   0  {vdd}
VREF  vref  0  1.2

* SWAP through a kit buffer
VNSW  nsw   0  0
BSW   sws   0  V={vdd*v(nsw)}
XBS   sws   0 0 vdd vdd swap sky130_fd_sc_hd__buf_2

XDUT  vref swap vip vin vkp vkn vdd 0 ref_divider

* the comparator's gates
CIP   vip   0  3p
CIN   vin   0  3p
CKP   vkp   0  3p
CKN   vkn   0  3p

.control
set num_threads=1
save v(vip) v(vin) v(vkp) v(vkn) v(swap) i(VREF)
dc VNSW 0 1 1
let points = length(v(vip))
if points = 2
  let di = v(vip) - v(vin)
  let dk = v(vkp) - v(vkn)
  let kt = 19/7
  let k0 = abs(dk[0]/di[0])
  let k1 = abs(dk[1]/di[1])
  let e0 = abs(k0/kt - 1)*100
  let e1 = abs(k1/kt - 1)*100
  let k_err_pct = e0
  if e1 > e0
    let k_err_pct = e1
  end
  let signs_ok = 1
  if di[0] <= 0
    let signs_ok = 0
  end
  if dk[0] <= 0
    let signs_ok = 0
  end
  if di[1] >= 0
    let signs_ok = 0
  end
  if dk[1] >= 0
    let signs_ok = 0
  end
  if signs_ok = 0
    let k_err_pct = 100
  end
  let k_swap0 = k0
  let k_swap1 = k1
  let dv_mv = di[0]*1e3
  let dv_swap1_mv = di[1]*1e3
  let dvk_mv = dk[0]*1e3
  let vcm = (v(vip)[0] + v(vin)[0])/2
  let istring_ua = -i(VREF)[0]*1e6
  echo "k_err_pct = $&k_err_pct"
  echo "k_swap0 = $&k_swap0"
  echo "k_swap1 = $&k_swap1"
  echo "signs_ok = $&signs_ok"
  echo "dv_mv = $&dv_mv"
  echo "dv_swap1_mv = $&dv_swap1_mv"
  echo "dvk_mv = $&dvk_mv"
  echo "vcm = $&vcm"
  echo "istring_ua = $&istring_ua"
else
  echo "Error: ref_divider_k swept $&points states, not 2"
end
.endc

.end
