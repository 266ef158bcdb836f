reference: I0 of the on-chip generator at both temperature ends
* ----------------------------------------------------------------------------
* reference.sp  DAC reference current I0 at -40 C and 105 C, fixed code
* ----------------------------------------------------------------------------
* Run by pelwideband.bench for the bench drift, at the code calibrated at
* this corner's temperature. An operating point at each end of the range
* prints I0, the drain current of bias_gen's output sink MNO, as i0_N, and
* the temperature as temp_N; the bench takes I0(105 C)/I0(-40 C).
*
* Written by the bench into the run folder:
*   preamble.inc  five .include lines: the corner's models ($SIGNOFF_HEADER),
*                 the cells ($SIGNOFF_NETLIST), the kit's standard cells,
*                 the analog top blocks/pelwideband.spice
*                 and the IP on its fixture, benches/die.inc
*   reference.inc the calibrated code, .param code=C, and MNO's devices as
*                 the netlist names them, `set i0_fingers = ( ... )`
* benches/fixed_code.inc is found through ngspice's sourcepath, which
* signoff's .spiceinit, copied into the run folder, sets to the project.

.include "preamble.inc"
.include "reference.inc"
.include "benches/fixed_code.inc"

Rin   rfin  0 50
Rout  rfout 0 50

.control
let n = 0
foreach celsius -40 105
  option temp=$celsius
  op
  let i0 = 0
  foreach finger $i0_fingers
    let i0 = i0 + $finger
  end
  echo temp_{$&n} = $celsius
  echo i0_{$&n} = $&i0
  let n = n + 1
end
.endc
.end
