bias_ratio: M1's bias current against four times the replica tail's
* ----------------------------------------------------------------------------
* bias_ratio.sp  I(M1) / (4 I(MT)) at codes 0, 12, 31 and the calibrated code
* ----------------------------------------------------------------------------
* Run by pelwideband.bench for the bench biasloop. An operating point at each
* code prints m1_CODE, the drain current of M1 (gate G1, channel D1-S1), and
* tail_CODE, that of the replica tail MT (gate ITAIL, channel ST-VSS), each
* the sum over the devices that the netlist holds for it.
*
* Written by the bench into the run folder:
*   preamble.inc    five .include lines: the corner's models
*                   ($SIGNOFF_HEADER), the cells ($SIGNOFF_NETLIST), the kit's
*                   standard cells, the analog top blocks/pelwideband.spice
*                   and the IP on its fixture, benches/die.inc
*   bias_ratio.inc  the calibrated code, .param code_cal=C, then in .control
*                   the drain-current vectors of M1's and MT's devices as the
*                   netlist names them, `set m1_fingers = ( ... )` and
*                   `set tail_fingers = ( ... )`, found by the bench in the
*                   netlist as extracted
* benches/fixed_code.inc is found through ngspice's sourcepath, which
* signoff's .spiceinit, copied into the run folder, sets to the project.

.include "preamble.inc"
.include "bias_ratio.inc"

* the reset code until each operating point sets its own
.param code=12
.include "benches/fixed_code.inc"

Rin   rfin  0 50
Rout  rfout 0 50

.csparam code_cal={code_cal}

.control
foreach code 0 12 31 $&code_cal
  alterparam code=$code
  reset
  op
  let m1 = 0
  foreach finger $m1_fingers
    let m1 = m1 + $finger
  end
  let tail = 0
  foreach finger $tail_fingers
    let tail = tail + $finger
  end
  echo m1_$code = $&m1
  echo tail_$code = $&tail
end
.endc
.end
