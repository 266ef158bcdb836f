loop_gain: loop gain of the two bias references, broken at their mirror gates
* ----------------------------------------------------------------------------
* loop_gain.sp  loop gain of the VB1 and VB2 references at codes 0, 12, 31
* ----------------------------------------------------------------------------
* Run by pelwideband.bench for the bench biasloop. In trim_dac, the gate of
* MB1 (on VB1, channel from X to VSS; the servo's loop, from X through the
* servo back to VB1) and of MB2 (on VB2, from Z to VSS) is moved onto its
* own node brk_vbN, joined back to VBN through a source
* Vinj_vbN (DC 0, so the loops stay closed at DC). One source at a time
* drives AC 1, the other is set to AC 0 and is a short. The loop gain is
* T = -v(VBN) / v(brk_vbN); record loop_stageN_CODE.dat holds frequency,
* Re T and Im T, from which the bench takes the phase margin.
*
* Written by the bench into the run folder:
*   loop_cells.spice  the cells ($SIGNOFF_NETLIST) with both gates broken;
*                     the MB1 and MB2 devices are found by the bench in the
*                     netlist as extracted (fingers, drain and source either
*                     way round)
*   loop_preamble.inc five .include lines: the corner's models
*                     ($SIGNOFF_HEADER), loop_cells.spice, the kit's standard
*                     cells, the analog top blocks/pelwideband.spice
*                     and the IP on its fixture, benches/die.inc
* No number of the run is generated. benches/fixed_code.inc is found through
* ngspice's sourcepath, which signoff's .spiceinit, copied into the run
* folder, sets to the project.

.include "loop_preamble.inc"

* the reset code until each run sets its own
.param code=12
.include "benches/fixed_code.inc"

Rin   rfin  0 50
Rout  rfout 0 50

.control
set wr_singlescale
foreach n 1 2
  foreach code 0 12 31
    alterparam code=$code
    reset
    alter @v.xip.xdac.vinj_vb1[acmag]=0
    alter @v.xip.xdac.vinj_vb2[acmag]=0
    alter @v.xip.xdac.vinj_vb{$n}[acmag]=1
    ac dec 40 1e3 1e11
    let t = -v(xip.vb{$n}) / v(xip.xdac.brk_vb{$n})
    wrdata loop_stage{$n}_{$code}.dat real(t) imag(t)
  end
end
.endc
.end
