noise: input-referred noise of the IP at a fixed code
* ----------------------------------------------------------------------------
* noise.sp  .noise of the IP at a fixed code, 50-ohm source at 290 K
* ----------------------------------------------------------------------------
* Run by pelwideband.bench.noise_run: the bench noise at the calibrated
* code, 21 points over 2-4 GHz, from which it takes the noise figure; the
* model bench at 2, 3 and 4 GHz. The record noise.dat holds the noise
* density at RFOUT referred to the source's EMF (V^2/Hz), against frequency;
* a run that the bench names otherwise (model_noise) takes it under its name.
*
* Written by the bench into the run folder:
*   preamble.inc  five .include lines: the corner's models ($SIGNOFF_HEADER),
*                 the cells ($SIGNOFF_NETLIST), the kit's standard cells,
*                 the analog top blocks/pelwideband.spice
*                 and the IP on its fixture, benches/die.inc (the package
*                 bench: benches/package.inc)
*   noise.inc     one line, the run's numbers:
*                 .param code=C temp_run=T points=N f_lo=F1 f_hi=F2
* benches/fixed_code.inc is found through ngspice's sourcepath, which
* signoff's .spiceinit, copied into the run folder, sets to the project.

.include "preamble.inc"
.include "noise.inc"
.temp {temp_run}
.include "benches/fixed_code.inc"

* ngspice takes a resistor's noise temperature as its instance temp in
* kelvin plus its model's tnom in Celsius, so the port model has tnom = 0:
* 16.85 + 273.15 = 290 K, whatever the run's temperature
Vs    src   0 dc 0 ac 1
Rs    src   rfin rport r=50 temp=16.85
.model rport r tnom=0
Rl    rfout 0 50 noisy=0

.csparam points={points}
.csparam f_lo={f_lo}
.csparam f_hi={f_hi}

.control
noise v(rfout) Vs lin $&points $&f_lo $&f_hi
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
