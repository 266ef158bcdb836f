supply: impedance that each supply domain sees on the die, in the package
* ----------------------------------------------------------------------------
* supply.sp  supply impedance of each domain, through the package
* ----------------------------------------------------------------------------
* Run by pelwideband.bench for the bench package, at the calibrated code.
* An AC current of 1 A is driven between a domain's supply and its ground on
* the die, one domain at a time, so v(supply) - v(ground) is the impedance
* that its circuits see: the bond wire and down-bonds against the on-chip
* decoupling, the pads and the IP's own load. 100 points a decade, 0.1 to
* 20 GHz, into supply_DOMAIN.dat (frequency, real, imaginary).
*
* Written by the bench into the run folder:
*   preamble.inc  five .include lines: the corner's models ($SIGNOFF_HEADER),
*                 the cells ($SIGNOFF_NETLIST), the kit's standard cells,
*                 the analog top blocks/pelwideband.spice and the IP in its
*                 package, benches/package.inc
*   supply.inc    one line, the run's numbers: .param code=C temp_run=T lbond=L
* benches/fixed_code.inc is found through ngspice's sourcepath, which
* signoff's .spiceinit, copied into the run folder, sets to the project.

.include "preamble.inc"
.include "supply.inc"
.temp {temp_run}
.include "benches/fixed_code.inc"

Rin   rfin  0 50
Rout  rfout 0 50

* one probe a domain: stage 1, stage 2, bias and logic
Iz1   vssa_d vdd1_d dc 0 ac 0
Iz2   vss2_d vdd2_d dc 0 ac 0
Iza   vssa_d vdda_d dc 0 ac 0

.control
set wr_singlescale
alter @iz1[acmag]=1
ac dec 100 0.1e9 20e9
let z = v(vdd1_d) - v(vssa_d)
wrdata supply_vdd1.dat real(z) imag(z)
alter @iz1[acmag]=0
alter @iz2[acmag]=1
ac dec 100 0.1e9 20e9
let z = v(vdd2_d) - v(vss2_d)
wrdata supply_vdd2.dat real(z) imag(z)
alter @iz2[acmag]=0
alter @iza[acmag]=1
ac dec 100 0.1e9 20e9
let z = v(vdda_d) - v(vssa_d)
wrdata supply_vdda.dat real(z) imag(z)
.endc
.end
