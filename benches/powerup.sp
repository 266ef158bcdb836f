powerup: power-up calibration of the whole IP, for the command benches
* ----------------------------------------------------------------------------
* powerup.sp  power-up trim search, read back by the command benches
* ----------------------------------------------------------------------------
* Run by pelwideband.bench.calibrate for the benches amp, noise, p1db, drift,
* biasloop and package, which then hold the code it finds. The supply ramps
* in 1 us, reset releases at 2 us and DONE rises by 4.6 us; the bench reads
* CODE at 5.1 us and counts the cycles to DONE from the record the run names,
* which also holds RAIL. No tone, no override.
*
* Written by the bench into the run folder:
*   preamble.inc  five .include lines: the corner's models ($SIGNOFF_HEADER),
*                 the cells ($SIGNOFF_NETLIST), the kit's standard cells,
*                 the analog top blocks/pelwideband.spice, and the IP on the
*                 die bench (benches/die.inc) or in its package
*                 (benches/package.inc)
*   powerup.inc   the run's temperature, .param temp_run=T (the corner's, or
*                 the other end of the range for drift), VREF's level
*                 .param vref_pin=V (1.2 V, or 5 % off for vref), and in .control
*                 `set record = NAME`, the record NAME.dat
*   fixture.inc   benches/fsm_io.inc and benches/rig.inc, with the state
*                 machine's build linked into the run folder (d_cosim folds
*                 the case of its path) and their own .include lines dropped

.include "preamble.inc"
.include "powerup.inc"
.temp {temp_run}
.csparam temp_run={temp_run}

.param tovr=1 tone=0 ftone=3e9 tdelay=0
.include "fixture.inc"

.tran 1n 5.2u
* KLU: the same figures as Sparse 1.3, in about four fifths of the time
.options method=gear klu

.control
run
set wr_singlescale
set wr_vecnames
wrdata {$record}.dat v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(rail)
.endc
.end
