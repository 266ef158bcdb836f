p1db: stepped 3 GHz tones through the IP at the calibrated code
* ----------------------------------------------------------------------------
* p1db.sp  input 1-dB compression at 3 GHz, from stepped tones
* ----------------------------------------------------------------------------
* Run by pelwideband.bench for the bench p1db. A 3 GHz tone from a 50-ohm
* source steps from -30 to -6 dBm available in 2 dB steps, one 20 ns
* transient each; record p1db_N.dat holds RFOUT of step N. The bench fits
* the 3 GHz component over the last 6 periods of each record, takes the
* transducer gain 20 log10(2 |Vout| / EMF) and interpolates the power at
* which it falls 1 dB below its value at -30 dBm.
*
* Written by the bench into the run folder:
*   preamble.inc  five .include lines: the corner's models ($SIGNOFF_HEADER),
*                 the cells ($SIGNOFF_NETLIST), the kit's standard cells,
*                 the analog top blocks/pelwideband.spice
*                 and the IP on its fixture, benches/die.inc
*   p1db.inc      one line, the calibrated code: .param code=C
* benches/fixed_code.inc is found through ngspice's sourcepath, which
* signoff's .spiceinit, copied into the run folder, sets to the project.

.include "preamble.inc"
.include "p1db.inc"
.include "benches/fixed_code.inc"

* available power pin (dBm) from 50 ohm: P = EMF^2 / 8R
.param pin=-30
.param emf={sqrt(8*50*1e-3*pwr(10, pin/10))}
Vrf   rfs   0 SIN(0 {emf} 3e9 0)
Rrf   rfs   rfin 50
Rout  rfout 0 50

.control
set wr_singlescale
set wr_vecnames
let n = 0
foreach power -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6
  alterparam pin=$power
  reset
  tran 2p 20n 0 5p
  wrdata p1db_{$&n}.dat v(rfout)
  echo pin_{$&n} = $power
  let n = n + 1
end
.endc
.end
