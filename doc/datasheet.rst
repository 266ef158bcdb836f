.. --------------------------------------------------------------------------
.. datasheet.rst  pelwideband, self-calibrating 2.0-4.0 GHz LNA on SKY130
.. --------------------------------------------------------------------------

pelwideband datasheet
=====================

1. Description
--------------

pelwideband is a low-noise amplifier for 2.0 to 4.0 GHz on SKY130, for the
receive path of a multi-band radio transceiver. It runs from 1.62 to 1.98 V
over -40 to 105 C and drives a 50-ohm load from a 50-ohm source.

The input stage is an inductively degenerated nfet_01v8_lvt device (M1, 480 um
at L = 0.15 um) with a dual resonance at the gate and the source node and a
res_high_po load peaked by a small inductor; a cascode stage with an RD-LD-CD
load follows into the 50-ohm port. Gain is held against process and
temperature by calibration: at power-up a two-pass SAR state machine trims the
bias of both stages through a 5-bit current DAC until a 1/8-scale replica of
M1, loaded by res_high_po, shows gm_r RS = 19/7, a ratio taken from a resistor
divider. The DAC's unit current comes from an on-chip constant-gm generator
whose gm RB is set by the same resistor, so a code found at one end of the
temperature range still holds the gain at the other.

Every figure below names the run that made it and says whether it comes from
the schematics, the extracted layout or the model.

2. Block diagram
----------------

::

    RFIN -CB-LG-+-G1 [stage1: M1 lvt 480 um, replica pair M1/8]  D1 -CC- G2 [stage2: M2/M3 cascode]  D2 -CO- RFOUT
                S1 -LS- VSSLS    RL (PK1) LPK to VDD1                    RD || LD || CD to VDD2, source on VSS2
    [bias_gen: beta multiplier, RB of RL's unit] -> I0, 10 uA                          (bias and logic: VDDA, VSSA)
       -> [trim_dac: I = I0 (0.40 + 0.04 code)] -> MB1 (M1/48, held at D1's copy by a servo), MB2/MB3 (M2/58), tail diode (MT/24)
    VREF 1.2 V -> [ref_divider: 6 + 7 + 6 units, swap quad] -> VIP/VIN -> replica -> VRP/VRN
                                                           -> VKP/VKN ----------------> [comparator] -> CMP
    CLK 10 MHz, RST_N -> [sar_fsm] <- CMP -> CODE[4:0], SWAP, DONE, RAIL;  OVR, OVR_WORD[5:0]

The blocks are hand-written SPICE subcircuits in ``blocks/`` and the state
machine is ``rtl/sar_fsm.sv``. The inductors LG (2.5 nH), LS (0.5 nH), LPK
(1 nH) and LD (1 nH) are off-core, modelled with Q = 8 at 3 GHz. LG and LS
are the whole gate and source inductances to the board: in a package, the
RFIN bond wire and the down-bonds of VSSLS are part of them (section 7).

The IP has three supplies and three grounds, each on pins of its own, so that
no ground wire carries the signal currents of both stages. VDD1 feeds stage
1's load and replica, VDD2 stage 2's load, and VDDA the bias, the DAC, the
divider, the comparator and the code buffers. VSSLS is LS's return alone,
VSS2 carries stage 2's source and decoupling, and VSSA the rest, stage 1's
substrate among it. Each supply is decoupled on chip by a MOS capacitor
behind a damping resistor.

3. Ports
--------

The analog top ``pelwideband`` and the state machine ``sar_fsm`` have these
ports.

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 56

   * - Port
     - Direction
     - Level
     - Function
   * - RFIN
     - in
     - AC-coupled
     - 50-ohm RF input, through CB (6 pF)
   * - RFOUT
     - out
     - AC-coupled
     - 50-ohm RF output, through CO (6 pF)
   * - VREF
     - in
     - 1.20 V
     - divider reference, about 22 uA
   * - CODE4..CODE0
     - in
     - CMOS
     - bias code, from sar_fsm's code[4:0]
   * - SWAP
     - in
     - CMOS
     - swaps both divider steps for the second pass, from sar_fsm's swap
   * - CMP
     - out
     - CMOS
     - comparator output, 1 when the replica's gain reads high
   * - VDD1, VDD2, VDDA
     - supply
     - 1.62-1.98 V
     - stage 1, stage 2, and the bias and logic; about 8, 4 and 0.9 mA at tt
   * - VSSLS, VSS2, VSSA
     - ground
     - 0 V
     - LS's return, stage 2's source, and the rest; each on down-bonds of
       its own to the board's ground
   * - clk, rst_n
     - in
     - CMOS
     - sar_fsm's 10 MHz clock and active-low asynchronous reset
   * - ovr, ovr_word[5:0]
     - in
     - CMOS
     - override: while ovr is high, code follows ovr_word[4:0] and swap
       follows ovr_word[5]; ovr passes two flops
   * - done
     - out
     - CMOS
     - high once the search has settled
   * - rail
     - out
     - CMOS
     - high with done when either pass of the search ended at code 0 or 31,
       as a dead or saturated bias gives; low in reset, under override and
       during a search

4. Operating conditions
-----------------------

The specification's range and the four corners at which every row is judged
are given below; resistors and MIM capacitors move with the devices at the
slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors, MIMs
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.62 V
     - 105 C
     - high
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_cold
     - fast
     - 1.98 V
     - -40 C
     - low

Every source in the benches is fed through a real impedance: 50-ohm ports,
VREF through 100 ohm, the digital pins through kit buffers; the supply ramps
from 0 in 1 us and reset releases at 2 us. The crossings of the corners (slow
devices with low resistors and so on) were run outside CI and are in
doc/crossings.rst.

5. Calibration sequence and timing
----------------------------------

After reset release the state machine holds the reset code (12) for 2 cycles,
then tries each bit from the MSB for 2 cycles and clears it when CMP reports
the gain high. A second pass repeats the search with the divider steps
swapped and CMP inverted, so the offsets of the replica and the comparator
change sign between the passes. The code is the rounded mean of the two
results, and DONE rises 26 cycles (2.6 us) after reset release. While OVR is
high the code and SWAP follow OVR_WORD and DONE is low; when OVR falls the
search runs again and DONE rises 28 cycles after the fall.

The calibration figures below come from the cal bench of the sign-off run of revision 5bb5503 (``signoff run signoff/pelwideband.toml``, extracted leaves): one
transient a corner, power-up, search, then an override sweep of all 64 words
and an OVR exit. The code error is taken against the best code of the 32-code
sweep; the supply power is measured after calibration.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 16 18 22

   * - Corner
     - Code
     - Cycles to DONE
     - Code error
     - Cycles after OVR exit
     - Supply power
   * - tt
     - 11
     - 26
     - 1 LSB (below)
     - 28
     - 26.3 mW
   * - ss_hot
     - 11
     - 26
     - 0
     - 28
     - 23.2 mW
   * - ss_cold
     - 13
     - 26
     - 0
     - 28
     - 18.0 mW
   * - ff_cold
     - 12
     - 26
     - 1 LSB (below)
     - 28
     - 32.1 mW

Under mismatch (20 samples at tt, 5 at ss_cold and ff_cold) the search takes
26 cycles in every sample and the code stays within 1 LSB of the sweep's best;
the codes spread from 10 to 14. The comparator's offset sigma over 30 samples
is 0.90 mV.

A search that ends with either pass at code 0 or 31 raises rail with done. A
dead reference gives that: with bias_gen's I0 held off, the transistor IP at
tt ends at code 31 with done and rail high 26 cycles after reset release
(``tests/test_dead_bias.py``). A host should read rail at done and treat a
part that raises it as not calibrated.

6. Electrical characteristics
-----------------------------

The table gives each row of the specification with its worst value over the
four corners and the corner where it falls, from the sign-off run of revision
5bb5503 (``signoff run signoff/pelwideband.toml``, extracted leaves). In
that run stage1, stage2 and trim_dac are their extracted layouts
(capacitance only, parallel fingers merged as the schematic splits them) and
bias_gen, ref_divider and the comparator their schematics, so signoff's table
marks the rows "on the schematic". The die benches hold every supply pin on
the bench's supply and every ground pin on its ground; section 7 gives the
IP in its package.

.. list-table::
   :header-rows: 1
   :widths: 44 16 22 18

   * - Row
     - Limit
     - Sign-off run, 5bb5503
     - Worst at
   * - S21, 2.0-4.0 GHz, after calibration
     - >= 9 dB
     - 10.68 dB
     - ss_hot
   * - S11, 2.0-4.0 GHz
     - <= -5 dB
     - -6.52 dB
     - ss_hot
   * - NF, 2.0-4.0 GHz, .noise
     - <= 5.5 dB
     - 4.08 dB
     - ss_hot
   * - Rollett K, 0.1-20 GHz, calibrated code and codes 0, 31
     - > 1
     - 37.9
     - ff_cold
   * - abs(Delta), 0.1-20 GHz
     - < 1
     - 0.981
     - ss_hot
   * - Bias loop phase margin (MB1 servo, MB2 loop), codes 0, 12, 31
     - >= 60 deg
     - 69.1 deg
     - ss_hot
   * - I0 generator start-up, 1 us and 100 us ramps
     - <= 1 us
     - 0.004 us
     - ss_cold
   * - Calibration cycles after reset release
     - <= 40
     - 26
     - all
   * - Code error against the 32-code sweep
     - <= 2 LSB
     - 1 LSB
     - tt, ff_cold
   * - Cycles and code error under mismatch, 20 samples at tt, 5 at ss_cold and ff_cold
     - <= 40, <= 2 LSB
     - 26, 1 LSB
     - tt, ss_cold, ff_cold
   * - Cycles and code error after an OVR exit
     - <= 40, <= 2 LSB
     - 28, 1 LSB
     - all, tt
   * - Comparator offset sigma, 30 samples
     - <= 1.5 mV
     - 0.90 mV
     - tt
   * - Supply power after calibration, all supplies
     - <= 30 mW at tt
     - 26.3 mW
     - tt
   * - Whole IP, one transient: calibration, then 3 GHz gain (whole_tt)
     - >= 9 dB
     - 14.31 dB
     - tt
   * - Whole IP at every corner (whole)
     - >= 9 dB
     - 12.95 dB
     - ss_hot
   * - Code held from one temperature end, S21 at the other (drift_s21)
     - >= 9 dB
     - 11.14 dB
     - ss_hot
   * - Model S21 at 3 GHz against the transistors (model_s21_3g)
     - <= 0.5 dB
     - 0.042 dB
     - ss_hot
   * - Model's code against the search's (model_code)
     - <= 1 LSB
     - 0
     - all
   * - MB1's copy I(M1)/(4 I_tail) at the calibrated code (bias_m1_ratio, project row)
     - 0.95 to 1.05
     - 0.960
     - ff_cold
   * - Trimmed S21 at 3 GHz, spread from tt (goal)
     - <= 1.5 dB
     - +1.41 dB and -1.36 dB, met
     - ff_cold, ss_hot
   * - Input P1dB at 3 GHz (stretch)
     - >= -18 dBm
     - -18.4 dBm, unmet
     - tt
   * - S11 (stretch)
     - <= -10 dB
     - -6.52 dB, unmet
     - ss_hot

The same run at each corner, extracted leaves, on the die:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Calibrated code
     - 11
     - 11
     - 13
     - 12
   * - S21 least, 2.0-4.0 GHz, dB
     - 12.32
     - 10.68
     - 11.88
     - 13.91
   * - S21 at 2 / 3 / 4 GHz, dB
     - 14.15 / 14.39 / 12.32
     - 12.70 / 13.02 / 10.68
     - 14.03 / 14.23 / 11.88
     - 15.62 / 15.80 / 13.91
   * - S21 at 3 GHz at the reset code 12, dB
     - 14.74
     - 13.42
     - 13.87
     - 15.80
   * - S11 most, 2.0-4.0 GHz, dB
     - -6.81
     - -6.52
     - -6.92
     - -6.95
   * - NF most, 2.0-4.0 GHz, dB
     - 2.90
     - 4.08
     - 2.44
     - 1.97
   * - Rollett K least; abs(Delta) most
     - 49.9; 0.981
     - 66.3; 0.981
     - 64.2; 0.981
     - 37.9; 0.980
   * - Whole IP, 3 GHz gain, dB
     - 14.31
     - 12.95
     - 14.16
     - 15.73
   * - Supply power, mW
     - 26.3
     - 23.2
     - 18.0
     - 32.1
   * - I(M1)/(4 I_tail) at the calibrated code (row 0.95 to 1.05)
     - 0.979
     - 1.003
     - 1.025
     - 0.960
   * - Servo phase margin, least of codes 0, 12, 31, deg
     - 90.7
     - 69.1
     - 87.0
     - 92.7

S21 falls across the band by 1.71 to 2.15 dB from 2 to 4 GHz (1.83 dB at
tt): LPK is 1 nH, so that D1's load follows RL and the trimmed gain holds
over the resistor corner, and the band's top is left to LD and CD. Input P1dB
at 3 GHz is -18.4 dBm at tt (p1db bench, stepped tones); the stretch row asks
-18 dBm. The margins of the band rows on the die are 1.68 dB of S21 and
1.48 dB of S11 (both ss_hot). The substrate capacitance of the MIM plates of
CB, CC and CO is estimated in the top from the SKY130 Magic technology file
(section "extract", style ngspice: metal3 and metal4 area and perimeter
capacitance to substrate) as Magic extracts a 2 x 2 array of 27.5 um units
(55 fF under each bottom plate, 7 fF under each top plate). The plots below
are of the run of 5bb5503.

The trimmed gain's terms at the code where the loop settles, found between
codes from the replica residual (``make spread``, benches/spread.sp, on
revision 5bb5503, extracted leaves), against tt:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Corner
     - Settled code
     - S21 at 3 GHz
     - Input match
     - Stage 1
     - Stage 2
   * - tt
     - 11.73
     - 14.65 dB
     - -
     - -
     - -
   * - hh (tt, 1.8 V, 27 C, res/cap high)
     - 10.91
     - -0.68 dB
     - +0.23 dB
     - -0.56 dB
     - -0.50 dB
   * - ll (tt, 1.8 V, 27 C, res/cap low)
     - 13.04
     - +0.77 dB
     - -0.21 dB
     - +0.57 dB
     - +0.62 dB
   * - ss_hot
     - 11.43
     - -1.45 dB
     - +0.33 dB
     - -1.01 dB
     - -1.03 dB
   * - ss_cold
     - 13.32
     - -0.31 dB
     - +0.12 dB
     - -0.50 dB
     - -0.22 dB
   * - ff_cold
     - 12.61
     - +1.34 dB
     - -0.27 dB
     - +0.89 dB
     - +1.08 dB

CC and CO add -0.23 to +0.19 dB together. Every current 10 % higher at tt
(the code moved by I = I0 (0.40 + 0.04 code), resistors held) adds 0.77 dB,
0.57 dB of it in stage 2. The spread at the settled codes is 1.45 dB; the
search's codes, 0.3 to 0.7 code below them, give 1.41 dB in the sign-off run.

.. image:: plot_sparams.png

.. image:: plot_nf.png

.. image:: plot_p1db.png

7. Integration in a package
---------------------------

The IP is meant to sit in a package with bond wires. ``benches/package.inc``
holds the package that the rows below assume, which is also the integrator's
guide to the grounds:

- every signal, logic and supply pin through one bond wire of 1 nH (Q 20 at
  3 GHz) and a 150 fF pad to the die ground of its domain;
- VSS2 on four down-bonds of 0.5 nH (Q 20), VSSLS on two and VSSA on two, the
  eight that the package allows, each group on its own down-bonds to the
  board's ground;
- RFIN's bond wire counts as part of LG, whose on-chip share is 1.5 nH, and
  the two VSSLS down-bonds in parallel (0.25 nH) as part of LS, whose on-chip
  share is 0.25 nH; on the die benches LG and LS are held whole;
- no decoupling beyond the IP's own: VDD1 has 19 pF behind 6 ohm, VDD2 38 pF
  behind 2.7 ohm and VDDA 10 pF behind 12 ohm, MOS capacitors on the die.

Stage 2's source must never share a down-bond with LS: with stage 2's ground
joined to VSSLS (the planted case ``tests/faults/stage2_ground.patch``), K in
the package falls to -8.7 (tt) to -77 (ff_cold). The package bench calibrates
through the package, then runs .sp from 0.1 to 20 GHz at the calibrated code
and codes 0 and 31, .noise over the band, and an AC impedance of each supply
domain on the die; the kick bench drives a 1 mA, 100 ps pulse into each die
ground group, with RFIN shorted and open, at code 31. The table gives their
figures from the sign-off run of revision 5bb5503 (``signoff run signoff/pelwideband.toml``, extracted leaves).

.. list-table::
   :header-rows: 1
   :widths: 36 12 13 13 13 13

   * - Figure (row and limit)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Calibrated code in the package
     - -
     - 11
     - 11
     - 13
     - 12
   * - Rollett K least, codes cal, 0, 31 (package_k)
     - >= 1.2
     - 1.85
     - 1.86
     - 1.85
     - 1.82
   * - abs(Delta) most (package_delta)
     - < 1
     - 0.978
     - 0.978
     - 0.977
     - 0.978
   * - S21 least, 2.0-4.0 GHz, dB (package_s21)
     - >= 9
     - 11.28
     - 9.55
     - 10.76
     - 12.91
   * - S21 at 3 GHz, dB (package_s21_3g, printed; spread 1.52 dB)
     - -
     - 13.39
     - 11.90
     - 13.10
     - 14.90
   * - S11 most, 2.0-4.0 GHz, dB (package_s11)
     - <= -5
     - -6.54
     - -6.28
     - -6.68
     - -6.67
   * - NF most, 2.0-4.0 GHz, dB (package_nf)
     - <= 5.5
     - 2.91
     - 4.13
     - 2.46
     - 1.95
   * - Supply resonance Q, VDD1 / VDD2 / VDDA (package_supply_q: most)
     - <= 2
     - 0.79 / 1.16 / 0.39
     - 0.29 / 0.94 / 0.40
     - 0.61 / 1.06 / 0.38
     - 1.11 / 1.33 / 0.65
   * - Ring at RFOUT 50 ns after a ground kick, % of its peak (kick_ring)
     - <= 1
     - 4e-5
     - 2.5e-4
     - 4e-5
     - 4e-5

At tt, K at the calibrated code is 2.23 with bond wires of 0.5 nH and 2.05
with 1.5 nH (printed, not rows). The package costs 1.0 to 1.1 dB of S21 at
4 GHz against the die; in hand runs at ss_hot on revision eb710a4 with one
part of the package made ideal at a time, the supply impedance (0.3 dB), the
output's bond wire and pad (0.2 dB) and the pads (0.1 dB) were the largest
parts. The margin of package_s21 is 0.55 dB (ss_hot) and of package_s11
1.28 dB (ss_hot). The Q of a supply resonance is taken from the half-power
width of each peak of the impedance that the domain sees between its supply
and ground pads on the die.

8. The model
------------

``pelwideband/model.py`` holds the amplifier's equations, one function a
quantity: the DAC law, the mirrors, the calibration condition gm_r RS = 19/7,
the input impedance of the degenerated stage, the input network's Gm, the
loads at D1 and D2, S21, S11 and the noise factor. Its block figures (the
Y-matrices of stage1 and stage2 at 2, 3 and 4 GHz, I0, the mirror accuracies,
the replica's gm_r RS, the channel-noise factor of M1 and M2) are fitted for
each process against bias current, temperature (-40 to 105 C) and supply
(1.62 to 1.98 V) from the block runs of ``benches/model_grid.sp`` (32
operating points, four codes). The model finds the calibrated code itself.

The table compares the model with the transistors in the sign-off run of revision 5bb5503 (``signoff run signoff/pelwideband.toml``, extracted leaves): the model bench
fits the model at the corner's process, takes the code that the transistors'
search found, and compares S21, S11 and NF at 3 GHz there with an .sp and a
.noise of the transistor IP at that code; it also prints the code that the
model finds itself. At tt it repeats the check at 105 C, off the corners, with
the search run again at 105 C.

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 22 22

   * - Corner
     - Code, search / model
     - S21 at 3 GHz, transistors / model, dB
     - S11 at 3 GHz, transistors / model, dB
     - NF at 3 GHz, transistors / model, dB
   * - tt
     - 11 / 11
     - 14.39 / 14.37
     - -15.2 / -16.4
     - 2.38 / 2.25
   * - ss_hot
     - 11 / 11
     - 13.02 / 13.06
     - -13.6 / -14.7
     - 3.32 / 3.15
   * - ss_cold
     - 13 / 13
     - 14.23 / 14.24
     - -14.2 / -15.3
     - 1.95 / 1.82
   * - ff_cold
     - 12 / 12
     - 15.80 / 15.81
     - -17.0 / -18.6
     - 1.64 / 1.51
   * - tt, 105 C (off the corners)
     - 11 / 11
     - 14.09 / 14.09
     - -
     - -

The S21 error is at most 0.042 dB (ss_hot; row model_s21_3g, limit 0.5 dB,
target 0.25 dB) and 0.002 dB at tt, 105 C. The model does not hold the
substrate capacitance of the MIM plates on RFIN and RFOUT, and it reads the
plates on D1, G2 and D2 as wire loads. The model's noise figure reads 0.12 to
0.16 dB low: it leaves out the induced gate noise, RB1, the cascode device and
LD's loss. The fitted channel-noise factor of M1 is 1.46 (ff_cold) to 1.90
(ss_hot). The largest fit residual of any block figure is 0.8 %. The model's
fit and its figures are at the corner's own res/cap; its resistor corner is
listed in ``signoff/pending``.

``make sweeps`` fits the model at each process (tt, ss with high resistors, ff
with low, sf, fs) and runs calibration against supply and temperature on it;
the generated table is doc/sweeps.rst (from ``doc/sweeps.csv``).

On the model (``make sweeps`` on revision ed6b292, fitted on the extracted
leaves of that revision, whose top had no MIM plates and one ground; the
sweeps were not run again on revision 5bb5503), the calibrated code over 1.62-1.98 V and -40 to 105 C stays within 9
to 16 at every process, well inside the 3-28 that leaves room for offsets. S21
at 3 GHz after calibration is at least 12.86 dB (ss, 1.62 V, 105 C) and at
most 16.40 dB (ff, -40 C), and NF at 3 GHz at most 2.87 dB; no point misses a
limit or sits on a rail.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30 20

   * - Process
     - Codes
     - S21 at 3 GHz, dB
     - NF at 3 GHz, most
   * - tt
     - 9-14
     - 13.96-15.21
     - 2.57 dB
   * - ss (res/cap high)
     - 9-12
     - 12.86-14.39
     - 2.87 dB
   * - ff (res/cap low)
     - 11-16
     - 15.34-16.40
     - 2.26 dB
   * - sf
     - 10-15
     - 14.08-15.27
     - 2.56 dB
   * - fs
     - 9-13
     - 13.64-15.43
     - 2.63 dB

.. image:: plot_sweeps.png

9. Logic
--------

The state machine ``rtl/sar_fsm.sv`` is checked by three benches of the
sign-off, none of which an analog corner bears on; the figures are from the sign-off run of revision 5bb5503 (``signoff run signoff/pelwideband.toml``, extracted leaves).

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Bench
     - What it does
     - Result
   * - fsm_tb
     - benches/fsm_tb.sv in Icarus, self-checking, around a behavioural loop
       model (gm R against code with offsets of both signs): both passes,
       rounding, clipping at 0 and 31, OVR entered, left, held through reset,
       pulsed mid-search, word changing, reset mid-search, rail with a
       comparator held low and held high and with one pass clipped
     - 257 checks, 0 failures
   * - fsm_reset
     - benches/fsm_reset_tb.sv: unknown outputs (the eight output bits, rail
       among them) after reset release, six reset situations
     - 483 samples, 0 unknown
   * - fsm_flow
     - the stock OpenROAD flow (flow/), sky130hd, 10 MHz clock, timed at
       ss 100 C 1.60 V and ff -40 C 1.95 V with a 5 % derate
     - setup slack 77.35 ns, hold slack 0.157 ns, 0 routing violations

After the flow the state machine has 33 flip-flops and 243 cells (1986 um2
of cells, fill included) on a core of about 72 um a side (flow run of the
rail flag's revision, ``signoff sim signoff/pelwideband.toml fsm_flow``).

10. Rows not met
----------------

Every locked row, every row of the package and the goal on the trimmed
spread are met in the sign-off run of revision 5bb5503. What is not met or
not built stands in ``signoff/pending``, which CI prints:

- Two findings of the logic bench in rtl/sar_fsm.sv, not mended: rst_n is
  released into the flops without a release synchroniser, and ovr_word is
  registered without one (the host sets the word before raising OVR).
- The model's want of a resistor and capacitor corner (doc/design_review.rst,
  W4), taken with the remaining leaves.
- bias_gen, ref_divider, the comparator and the top are not drawn yet
  (section 11).

The trimmed spread is met at 1.41 dB (ff_cold +1.41 dB, ss_hot -1.36 dB)
against 1.5 dB, with about a third of a code step of margin: a search one code
lower at ss_hot reads 1.7 dB (notes/gain-spread.md). The stretch rows, which
gate nothing, are printed by every sign-off run: input P1dB at 3 GHz is
-18.4 dBm against -18 dBm, and S11 -6.52 dB against -10 dB.

11. Layout and area
-------------------

stage1, stage2, trim_dac and the comparator are drawn in Magic by the scripts
in ``layout/`` (kit device generators and standard cells, straight wires) and
extracted with capacitance only; every bench of the sign-off simulates their
extracted netlists, with parallel fingers merged as the schematic splits them
(the comparator since the sign-off run of section 6). stage2
lies under the substrate marker, so that its ground stays the net VSS2 when
the top is drawn. bias_gen and ref_divider are not drawn yet
and are simulated from their schematics; the top is not drawn, and its routes,
the plates of its MIMs and the substrate between its ground groups (300 ohm)
carry estimates.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Leaf
     - Area
     - Own row, extracted, over tt, ss_hot, ff_cold (``signoff run signoff/LEAF.toml``, revision 91fbc37 for stage1 and stage2, 62e9530 for trim_dac; the comparator's row is a mismatch sigma, run at tt)
   * - stage1
     - 2769 um2
     - gm_r RS 2.64 to 2.79, within 2.0-4.0
   * - stage2
     - 5319 um2
     - S21 at 3 GHz 7.15 to 8.46 dB, at least 3.8 dB
   * - trim_dac
     - 23916 um2
     - INL 0.09 to 0.42, at most 0.5 LSB
   * - comparator
     - 86665 um2
     - Offset sigma 1.03 mV over 10 samples at tt (merged extraction), at most 1.5 mV

stage1, stage2 and trim_dac are 0.032 mm2 without the inductors, the top's
MIMs and its decoupling (8400 um2 of MOS gate); the comparator adds
0.087 mm2, about 60 % of it its row of resistors. The comparator's input
pairs are ABBA with end dummies, each in an isolated p-well (deep n-well,
n-well ring and n-tap on VDD, p-tap ring on its tail), their sources fed
from the gap between the wells so that every degeneration leg has the same
wiring (the extraction holds no resistance, so this is drawn, not
simulated); its 12 degeneration
units and its 14 load units are each one array, interleaved about a centre
dummy so that every leg shares the array's centroid; its sinks are one array
of 10/8 um fingers, a quarter of each device in each of four rows, mirrored
row to row. On its merged extraction, cmpoff at tt reads an offset of
-0.57 mV, 220.8 uA and a decision time of 40.1 ns (schematic: -0.64 mV,
220.8 uA, 30.75 ns), at ss_hot -0.41 mV, 165.9 uA and 53.1 ns (-0.46 mV,
165.9 uA, 40.6 ns), at ff_cold -0.88 mV, 294.1 uA and 31.6 ns (-1.29 mV,
294.1 uA, 25.3 ns; ``signoff sim signoff/comparator.toml cmpoff --samples 0``,
with ``--schematic`` for the figures in brackets), and cal at tt ends as on the schematic (code 11, 26
cycles, 1 LSB below the sweep's best, 26.3 mW); the comparator's offset row
of section 6 (30 samples) was run on its schematic. Each leaf is DRC-clean in KLayout's and
Magic's rules and matches its schematic in Netgen (signoff/LEAF.toml). In
trim_dac, each bit's current step against bit 0's is 1.998, 3.984, 7.918 and
15.64 at ss_hot (dac_inl in trim_dac's sign-off run of revision eb710a4; the
DAC's units are unchanged since), within 2.2 % of 2, 4, 8 and 16 at
its three corners. The picture is rendered from the GDS of ``make layout``
at one scale by ``doc/plots.py``, from before the comparator was drawn;
doc/layout_stage1.png, layout_stage2.png, layout_trim_dac.png and
layout_comparator.png show each leaf alone.

.. image:: layout_core.png
