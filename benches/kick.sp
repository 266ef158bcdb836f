kick: ring at RFOUT after a current kick into each ground group, in the package
* ----------------------------------------------------------------------------
* kick.sp  current kick into each die ground group, through the package
* ----------------------------------------------------------------------------
* Run by pelwideband.bench for the bench kick, at a fixed code. A 1 mA,
* 100 ps pulse from the board into one die ground group at 1 ns, with RFIN
* shorted at the board and with RFIN open; RFOUT into 50 ohm. Each run
* starts from the operating point and records v(rfout) for 56 ns, in steps
* of 20 ps at most (70 a period of the 0.7 GHz ring once seen), into
* kick_GROUP_RFIN.dat, GROUP one of vssls, vss2, vssa and RFIN short or open.
*
* Written by the bench into the run folder:
*   preamble.inc  five .include lines: the corner's models ($SIGNOFF_HEADER),
*                 the cells ($SIGNOFF_NETLIST), the kit's standard cells,
*                 the analog top blocks/pelwideband.spice and the IP in its
*                 package, benches/package.inc
*   kick.inc      one line, the run's numbers: .param code=C temp_run=T lbond=L
* benches/fixed_code.inc is found through ngspice's sourcepath, which
* signoff's .spiceinit, copied into the run folder, sets to the project.

.include "preamble.inc"
.include "kick.inc"
.temp {temp_run}
.include "benches/fixed_code.inc"

* RFIN at the board: 1 mohm shorted, 1 Tohm open
.param rin=1m
Rin   rfin  0 {rin}
Rout  rfout 0 50

* kicks, one group at a time
.param kls=0 k2=0 ka=0
Ikls  0 vssls_d PULSE(0 {kls} 1n 10p 10p 90p 1)
Ik2   0 vss2_d  PULSE(0 {k2}  1n 10p 10p 90p 1)
Ika   0 vssa_d  PULSE(0 {ka}  1n 10p 10p 90p 1)

.options method=gear

.control
set wr_singlescale
set wr_vecnames
foreach group 1 2 3
  foreach rin 1m 1e12
    alterparam rin=$rin
    alterparam kls=0
    alterparam k2=0
    alterparam ka=0
    if $group = 1
      alterparam kls=1m
      set name = vssls
    end
    if $group = 2
      alterparam k2=1m
      set name = vss2
    end
    if $group = 3
      alterparam ka=1m
      set name = vssa
    end
    if $rin < 1
      set short = short
    else
      set short = open
    end
    reset
    tran 10p 56n 0 20p
    wrdata kick_{$name}_{$short}.dat v(rfout)
  end
end
.endc
.end
