sparams: S-parameters of the IP at fixed codes, 0.1-20 GHz
* ----------------------------------------------------------------------------
* sparams.sp  S-parameters of the IP at fixed codes, 50-ohm ports
* ----------------------------------------------------------------------------
* Run by pelwideband.bench.sparams: the bench amp at the calibrated code,
* codes 0 and 31 and the reset code 12 (S21, S11, and Rollett K and |Delta|
* from 0.1 to 20 GHz); drift at the code held from the other temperature
* end; the model bench at the calibrated code. Each sweep is 400 points,
* 0.1 to 20 GHz, written as a Touchstone file.
*
* Written by the bench into the run folder:
*   preamble.inc  five .include lines: the corner's models ($SIGNOFF_HEADER),
*                 the cells ($SIGNOFF_NETLIST), the kit's standard cells,
*                 the analog top blocks/pelwideband.spice
*                 and the IP on its fixture, benches/die.inc (the package
*                 bench: benches/package.inc)
*   sparams.inc   the run's numbers: .param code=C temp_run=T, the code the
*                 deck starts at and its temperature; then in .control the
*                 sweeps, `set files = ( ... )` and `set codes = ( ... )`,
*                 one code for each file (amp_cal at the calibrated code)
* benches/fixed_code.inc is found through ngspice's sourcepath, which
* signoff's .spiceinit, copied into the run folder, sets to the project.

.include "preamble.inc"
.include "sparams.inc"
.temp {temp_run}
.include "benches/fixed_code.inc"

V1    rfin  0 dc 0 ac 1 portnum 1 z0 50
V2    rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
let n = 0
foreach file $files
  let n = n + 1
  alterparam code=$codes[$&n]
  reset
  sp lin 400 0.1e9 20e9
  let Rbase = 50
  wrs2p {$file}.s2p
end
.endc
.end
