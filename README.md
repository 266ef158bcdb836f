# pelwideband

pelwideband is a self-calibrating low-noise amplifier for 2.0 to 4.0 GHz on
SKY130, for a multi-band radio transceiver. It runs from 1.62 to 1.98 V over
-40 to 105 C. The input stage is a dual-resonance, inductively degenerated
nfet_01v8_lvt device with a shunt-peaked res_high_po load, followed by a
cascode stage into the 50-ohm port. At power-up a SAR state machine trims the
bias of both stages through a 5-bit DAC until a 1/8-scale replica of the input
device, loaded by res_high_po, shows gm R equal to a ratio taken from a
resistor divider. The trim holds the replica's gm_r RS at 19/7; the main
path's gain does not follow the replica, and at the four corners the trimmed
S21 at 3 GHz spreads about as far from typical as at the fixed reset code
(section 2 prints both). The DAC's reference comes from an on-chip constant-gm
generator, so a code found at one end of the temperature range still holds
the gain at the other.

## 1. Block diagram

```
 RFIN -CB-LG-+-G1 [stage1: M1 lvt 480 um]  D1 -CC- G2 [stage2: M2/M3 cascode]  D2 -CO- RFOUT
             S1 -LS- VSSLS   RL (PK1) LPK VDD1           RD || LD || CD to VDD2, source on VSS2
 [bias_gen: beta multiplier, RB of RL's unit] -> I0 10 uA sink               (bias and logic on VDDA, VSSA)
   -> [trim_dac: I = I0 (0.40 + 0.04 code), PMOS cascode bank]
        -> MB1, held by a servo at Y, D1's copy -> VB1 -RB1- G1
        -> MB2/MB3 stack -> VB2, VC2;  tail diode -> ITAIL
 VREF 1.2 V -> [ref_divider: 6+7+6 units, swap quad] -> VIP/VIN -> [replica pair in stage1] -> VRP/VRN
                                                     -> VKP/VKN --------------------------> [comparator] -> CMP
 CLK 10 MHz, RST_N -> [sar_fsm.sv] <- CMP  -> CODE[4:0], SWAP, DONE, RAIL;  OVR, OVR_WORD[5:0]
```

Each analog block is one hand-written SPICE subcircuit in `blocks/`, with the
reason for each size beside the device. The inductors are lumped models with
Q = 8 at 3 GHz (`blocks/ind_q8.spice`, given to signoff through its
spice.include: the kit's three centre-tapped spiral models have no layout
cell in this installation) and sit outside the drawn core. LG and
LS are the whole gate and source inductances to the board; in a package the
RFIN bond wire and LS's down-bonds are part of them. The IP has three
supplies (VDD1 for stage 1, VDD2 for stage 2, VDDA for the bias and logic) and
three grounds (VSSLS for LS's return alone, VSS2 for stage 2, VSSA for the
rest), each on pins of its own, with a damped MOS decoupling capacitor a
supply. The state machine is `rtl/sar_fsm.sv`; in ngspice it runs in Icarus through
d_cosim, with kit buffers on every digital line. Every leaf (stage1,
stage2, trim_dac, bias_gen, ref_divider and the comparator) is drawn in Magic
(section 5); the top that joins them, with CB, CC, CO, the decoupling and the
code buffers, is a netlist with estimates of its routes and MIM plates.

## 2. Results

The figures below come from the sign-off run of revision 0f06ba9 (`make
signoff`, that is `signoff run signoff/pelwideband.toml`, which writes its
tables to `build/signoff/pelwideband/spec/table.md` and `values.csv`); the
datasheet, doc/datasheet.rst, gives them in full. In that run every leaf is
its extracted layout (capacitance only, parallel fingers merged as the
schematic splits them by `make extracted`), and only the top's routes, MIM
plates and the substrate between its ground groups are estimates. signoff
reads a row "met" where its bench's netlist holds drawn cells alone and "met
on the schematic" where it also holds the kit's standard-cell buffers, which
come from the kit's own netlists (the power-up and transient benches).

In that run every row of the specification and every row of the project is
met, the goal on the trimmed spread is met (1.41 dB against 1.5 dB) at the
four corners; between them it fails (datasheet section 10). The four planted
faults are caught, and the verdict is SIGNOFF PASS. The six leaves each reach
SIGNOFF PASS in their own configurations. What is not built or not met yet
stands in `signoff/pending`, outside signoff's rows: the assembled top, the
core's area budget, the trimmed spread between the corners, and two findings
of the logic bench.

`.ci/run` on a clean clone of eba5ce4, with an empty HOME, passed in 27 min on
8 cores with 176 CPU-minutes (user and system): 350 tests, SIGNOFF PASS for
pelwideband with every row met, the spread goal at 1.41 dB and the four faults
caught, and SIGNOFF PASS for each of the six leaves. Its figures equal those
of the table below except whole_tt, 14.312 dB against 14.314 dB: from
eba5ce4 on, the cal, whole and powerup transients run on the KLU solver
(notes/transient-solver.md).

The table is written by `doc/tables.py` from the report of the run of 0f06ba9. It gives the
least, the typical and the greatest value over the corners tt (1.8 V, 27 C),
ss_hot (1.62 V, 105 C, res/cap high), ss_cold (1.62 V, -40 C, res/cap high)
and ff_cold (1.98 V, -40 C, res/cap low), and the worst with the corner where
it falls; a row under mismatch gives its worst sample. The die rows hold every
supply pin on the bench's supply and every ground on its ground; the package
rows put the IP in the package of section 3.

<!-- begin results table, generated by doc/tables.py -->

Every figure in this table is from the sign-off run of revision 0f06ba9 (signoff run signoff/pelwideband.toml, every leaf extracted).

| Row | Limit | Min | Typ (tt) | Max | Worst | At | Status |
|---|---|---|---|---|---|---|---|
| S21, least over 2.0-4.0 GHz, after calibration | >= 9 dB | 10.684 | 12.32 | 13.91 | 10.684 | ss_hot | met |
| S11, most over 2.0-4.0 GHz, after calibration | <= -5 dB | -6.9504 | -6.812 | -6.5242 | -6.5242 | ss_hot | met |
| Noise figure, most over 2.0-4.0 GHz, from .noise, after calibration | <= 5.5 dB | 1.9694 | 2.905 | 4.0814 | 4.0814 | ss_hot | met |
| Rollett K, least over 0.1-20 GHz, at the calibrated code and codes 0 and 31 | >= 1 | 37.871 | 49.85 | 66.338 | 37.871 | ff_cold | met |
| \|Delta\|, most over 0.1-20 GHz, at the calibrated code and codes 0 and 31 | <= 1 | 0.98013 | 0.9809 | 0.98141 | 0.98141 | ss_hot | met |
| Phase margin of the bias reference loops, least of stage 1 and stage 2, at codes 0, 12 and 31 | >= 60 deg | 69.056 | 90.7 | 92.68 | 69.056 | ss_hot | met |
| Start-up of the I0 generator: time from the supply reaching its final value until I0 is within 2 % of its settled value, worst of a 1 us and a 100 us ramp | <= 1 us | 0.006774 | 0.008035 | 0.01139 | 0.01139 | ss_cold | met on the schematic |
| Clock cycles from reset release (after the supply ramp) until the code is final | <= 40 cycles | 26 | 26 | 26 | 26 | tt | met on the schematic |
| Distance of the calibrated code from the best code of a DC sweep of all 32 codes | <= 2 LSB | 0 | 1 | 1 | 1 | tt | met on the schematic |
| Calibration cycles, under mismatch, at typical | <= 40 cycles | 26 | - | 26 | 26 | tt sample 1 | met on the schematic |
| Calibrated code against the best code of a 32-code DC sweep, under mismatch, at typical | <= 2 LSB | 0 | - | 1 | 1 | tt sample 1 | met on the schematic |
| Comparator untrimmed input offset, sigma over mismatch samples | <= 1.5 mV | 1.0154 | - | 1.0154 | 1.0154 | tt, sigma of 30 samples | met on the schematic |
| Supply power after calibration, from a transient | <= 30 mW | 26.288 | 26.29 | 26.288 | 26.288 | tt | met on the schematic |
| Whole IP, transient: calibration by the SAR FSM, then 3 GHz gain into 50 ohm, typical alone | >= 9 dB | 14.314 | 14.31 | 14.314 | 14.314 | tt | met on the schematic |
| Whole IP, transient: calibration by the SAR FSM, then 3 GHz gain into 50 ohm | >= 9 dB | 12.959 | 14.31 | 15.727 | 12.959 | ss_hot | met on the schematic |
| Model S21 at 3 GHz against the transistors at the calibrated code | <= 0.5 dB | 0.0082351 | 0.01685 | 0.042581 | 0.042581 | ss_hot | met |
| s21_3g_trim_tt | no limit dB | 14.387 | 14.39 | 14.387 | 14.387 | tt | measured (stretch) |
| s21_3g_trim_ss_hot | no limit dB | 13.022 | - | 13.022 | 13.022 | ss_hot | measured (stretch) |
| s21_3g_trim_ss_cold | no limit dB | 14.231 | - | 14.231 | 14.231 | ss_cold | measured (stretch) |
| s21_3g_trim_ff_cold | no limit dB | 15.801 | - | 15.801 | 15.801 | ff_cold | measured (stretch) |
| s21_3g_untrimmed_tt | no limit dB | 14.744 | 14.74 | 14.744 | 14.744 | tt | measured (stretch) |
| s21_3g_untrimmed_ss_hot | no limit dB | 13.418 | - | 13.418 | 13.418 | ss_hot | measured (stretch) |
| s21_3g_untrimmed_ss_cold | no limit dB | 13.873 | - | 13.873 | 13.873 | ss_cold | measured (stretch) |
| s21_3g_untrimmed_ff_cold | no limit dB | 15.801 | - | 15.801 | 15.801 | ff_cold | measured (stretch) |
| SAR FSM self-checking bench around the behavioural loop model: failed checks | <= 0 | 0 | 0 | 0 | 0 | tt | met |
| SAR FSM reset test in Icarus: outputs unknown after reset | <= 0 | 0 | 0 | 0 | 0 | tt | met |
| SAR FSM after the stock OpenROAD flow: worst setup slack at slow and fast, 5% derate | >= 0 ns | 77.353 | 77.35 | 77.353 | 77.353 | tt | met |
| SAR FSM after the stock OpenROAD flow: worst hold slack at slow and fast, 5% derate | >= 0 ns | 0.157 | 0.157 | 0.157 | 0.157 | tt | met |
| SAR FSM after the stock OpenROAD flow: routing violations | <= 0 | 0 | 0 | 0 | 0 | tt | met |
| S11, most over 2.0-4.0 GHz (stretch) | <= -10 dB | -6.9504 | -6.812 | -6.5242 | -6.5242 | ss_hot | missed (stretch) |
| Input P1dB at 3 GHz, schematic transistors at typical (stretch) | >= -18 dBm | -18.43 | -18.43 | -18.43 | -18.43 | tt | missed (stretch) |
| CMP at code 0, swap 0, set through OVR: the gain reads low | <= 0 | 0 | 0 | 0 | 0 | tt | met on the schematic |
| CMP at code 31, swap 0, set through OVR: the gain reads high | >= 1 | 1 | 1 | 1 | 1 | tt | met on the schematic |
| Stretches over 2 ns in which DONE, CODE or SWAP sits between the rails after reset release | <= 0 | 0 | 0 | 0 | 0 | tt | met on the schematic |
| Calibrated code against the 32-code sweep under mismatch, at the corner with the lowest code | <= 2 LSB | 0 | - | 1 | 1 | ss_cold sample 2 | met on the schematic |
| Calibrated code against the 32-code sweep under mismatch, at the corner with the highest code | <= 2 LSB | 0 | - | 1 | 1 | ff_cold sample 1 | met on the schematic |
| Clock cycles from OVR falling after the override sweep until the new search is done | <= 40 cycles | 28 | 28 | 28 | 28 | tt | met on the schematic |
| Code found after an OVR exit against the best code of the 32-code sweep | <= 2 LSB | 0 | 1 | 1 | 1 | tt | met on the schematic |
| S21, least over 2.0-4.0 GHz, with the code found at one temperature limit held at the other | >= 9 dB | 11.143 | - | 11.419 | 11.143 | ss_hot | met |
| Code that the model finds from gm_r RS = 19/7 against the code of the transistors' search | <= 1 LSB | 0 | 0 | 0 | 0 | tt | met |
| I(M1) / (4 I_tail) at the calibrated code, MB1 held at Y by the servo | >= 0.95 <= 1.05 | 0.96002 | 0.9788 | 1.0253 | 0.96002 | ff_cold | met |
| Rollett K, least over 0.1-20 GHz, in the package, at the calibrated code and codes 0 and 31 | >= 1.2 | 1.8017 | 1.833 | 1.8445 | 1.8017 | ff_cold | met |
| \|Delta\|, most over 0.1-20 GHz, in the package, at the calibrated code and codes 0 and 31 | <= 1 | 0.97731 | 0.9784 | 0.97844 | 0.97844 | tt | met |
| S21, least over 2.0-4.0 GHz, in the package, after calibration in the package | >= 9 dB | 9.5599 | 11.29 | 12.911 | 9.5599 | ss_hot | met |
| S11, most over 2.0-4.0 GHz, in the package, after calibration in the package | <= -5 dB | -6.7011 | -6.566 | -6.3027 | -6.3027 | ss_hot | met |
| Noise figure, most over 2.0-4.0 GHz, from .noise, in the package, after calibration in the package | <= 5.5 dB | 1.9494 | 2.911 | 4.1244 | 4.1244 | ss_hot | met |
| Largest Q of any resonance in the impedance that a supply domain sees on the die, 0.1-20 GHz, in the package | <= 2 | 0.94152 | 1.156 | 1.3312 | 1.3312 | ff_cold | met |
| S21 at 3 GHz after calibration in the package | no limit dB | 13.391 | 13.39 | 13.391 | 13.391 | tt | measured (stretch) |
| S21 at 3 GHz after calibration in the package | no limit dB | 11.905 | - | 11.905 | 11.905 | ss_hot | measured (stretch) |
| S21 at 3 GHz after calibration in the package | no limit dB | 13.104 | - | 13.104 | 13.104 | ss_cold | measured (stretch) |
| S21 at 3 GHz after calibration in the package | no limit dB | 14.907 | - | 14.907 | 14.907 | ff_cold | measured (stretch) |
| Ring at RFOUT 50 ns after a 1 mA, 100 ps kick into each die ground group, RFIN shorted and open, at code 31, in the package | <= 1 % | 4.4023e-05 | 4.999e-05 | 5.1166e-05 | 5.1166e-05 | ss_cold | met |

<!-- end results table -->

In that run the calibrated codes are 11 at tt and ss_hot, 13 at ss_cold and
12 at ff_cold, the same in the package, and S21 at 3 GHz after calibration is
14.39, 13.02, 14.23 and 15.80 dB on the die; in the package it is 13.39, 11.90,
13.10 and 14.90 dB, a spread of 1.52 dB (printed, not a row). These figures
are within 0.01 dB of the run of 5bb5503, in which bias_gen, ref_divider and
the comparator were still schematics. S21 falls across the band, by 1.83 dB
from 2 to 4 GHz at tt and 1.71 to 2.15 dB at the corners, since LPK is small
(1 nH) so that D1's load follows RL. The supply power is 18.0 to 32.1 mW over
the corners (26.3 mW at tt). The margins of the band rows are 1.68 dB of S21
and 1.48 dB of S11 on the die, and 0.56 dB of S21 and 1.30 dB of S11 in the
package. MB1's servo holds I(M1) / (4 I_tail) at 0.96 to 1.03. `make spread`
(benches/spread.sp on revision 5bb5503) splits the trimmed gain into its path
terms at the code where the loop settles, found between codes: the resistor
and capacitor corner moves it -0.68 dB (hh) and +0.77 dB (ll), every current
+10 % moves it +0.77 dB, and at the codes between codes the spread is 1.45 dB.

Under mismatch (10 samples at tt, extracted, `make mismatch` on revision
7ce52d5, before the package's top) the trimmed S21 at 3 GHz spread from 14.15
to 15.36 dB. At the crossings of the corners (`make crossings`, same
revision) every block worked and the IP's rows held; the figures are in
doc/crossings.rst. Neither study has been run on this revision.

The model, `pelwideband/model.py`, holds the amplifier's equations and is
fitted at each process from the block runs of `benches/model_grid.sp`; its
resistors and capacitors are the fit's values times the res/cap corner's
scale, from passive runs at res/cap typical, high and low
(`benches/model_passives.sp`), so that one fit a process predicts every
res/cap. It finds the calibrated code itself, and in the sign-off run of
0f06ba9 its code equals the transistors' at every corner and its S21 at 3 GHz,
each at its own code, is within 0.043 dB of theirs; at tt it is within
0.03 dB at -20 and 75 C, off its grid, and 0.12 dB at res/cap high. On the
model (`make sweeps` on revision 0f06ba9, doc/sweeps.rst), calibration over
1.62-1.98 V, -40 to 105 C and res/cap low, typical and high at the tt, ss,
ff, sf and fs processes lands on codes 8 to 18 with S21 at 3 GHz of 12.67 dB
at least (tt, res/cap high, 1.62 V, 105 C).

With VREF 5 % off either way (`make vref` on revision 8313c8b, tt and ss_hot)
the code and S21 at 3 GHz do not move. `make touchstone` writes the
S-parameter files of the calibrated IP at the four corners, on the die and in
the package, into build/touchstone.

A row of the specification that is not met, or whose part is not built yet,
is listed in `signoff/pending` with its reason, and `.ci/run` prints that list.

## 3. Ports

The analog top `pelwideband` has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | AC-coupled | 50-ohm RF input |
| RFOUT | out | AC-coupled | 50-ohm RF output |
| VREF | in | 1.20 V | divider reference, 22 uA |
| CODE4..CODE0 | in | CMOS | bias code from the state machine |
| SWAP | in | CMOS | swaps both divider steps for the second pass |
| CMP | out | CMOS | comparator output, 1 when the replica gain is high |
| VDD1, VDD2, VDDA | supply | 1.62-1.98 V | stage 1, stage 2, and the bias and logic |
| VSSLS, VSS2, VSSA | ground | 0 V | LS's return, stage 2's source, and the rest, each on down-bonds of its own |

The state machine's ports are clk, rst_n, cmp, ovr and ovr_word[5:0] in, and
code[4:0], swap, done and rail out. While ovr is high, code and swap follow
ovr_word (bit 5 is swap) and done is low; the search restarts when ovr falls.
rail rises with done when either pass of the search ended at code 0 or 31,
which is what a dead or saturated bias gives (with I0 held off the search ends
at code 31); a host should treat such a part as not calibrated.

The IP is meant for a package with bond wires and down-bonds, which
`benches/package.inc` models: every signal, logic and supply pin through one
bond wire of 1 nH (Q 20 at 3 GHz) and a 150 fF pad, and the grounds through
down-bonds of 0.5 nH (Q 20), four for VSS2, two for VSSLS and two for VSSA.
RFIN's bond wire is part of LG (1.5 nH on chip) and the two VSSLS down-bonds
part of LS (0.25 nH on chip). The supplies need no other decoupling than the
IP's own; their resonance with the wires stays below a Q of 1.4. With wires of
0.5 and 1.5 nH, K at tt is 2.20 and 2.04 (1.83 at 1 nH) in the sign-off run of
0f06ba9. Stage 2's source
must not share a down-bond with LS: joined to VSSLS, K falls to -8.7 to -77.

## 4. Calibration

After reset release the state machine waits 2 cycles, then tries each bit
from the MSB for 2 cycles and clears it if CMP reports the gain high. A second
pass repeats the search with the divider steps swapped and CMP inverted, so the
offsets of the replica and the comparator change sign between the passes. The
code is the rounded mean of the two results, and DONE rises 26 cycles after
reset release. The reset code is 12. When OVR falls after an override, the
search runs again and DONE rises 28 cycles after the fall.

The DAC's reference I0 comes from bias_gen, whose current holds gm RB of its
own device constant with RB of the same res_high_po unit as RL. In the
sign-off run of 5bb5503, I0 rises 1.38 times from -40 C to 105 C at ss, where
the loop asks for 1.26; the code found at one temperature end, held at the
other, gives S21 at 3 GHz of 13.78 dB (cold code, hot) and 13.47 dB (hot code,
cold) against 13.02 and 14.23 dB trimmed at those ends. The search floors rather than rounds: its code is up to 1 LSB below
the sweep's best, which the 2-LSB row allows.

## 5. Layout

Every leaf is drawn by a short Magic script in `layout/`, which places the
kit's device generators and standard cells and joins them with straight
wires. `make layout` writes `build/layout/LEAF.gds`. Each leaf has a
configuration of its own, `signoff/LEAF.toml` (kind analog, tt, ss_hot and
ff_cold), which requires zero DRC errors in KLayout's and Magic's rules, an
LVS match and one row on the leaf alone, simulated on its extracted netlist.

| Leaf | Floor plan | Area | Own row, extracted, over its 3 corners |
|---|---|---|---|
| stage1 | M1 in groups of 12 fingers with the replica halves about the centre, dummies and one guard ring, metal1 on M1's stripes only where strapped; RL and RS interleaved in one array; MT and RB1 beside | 2769 um2 | gm_r RS 2.64 to 2.79, within 2.0-4.0 |
| stage2 | M2 and M3 as one cascode array with dummies and a guard ring; RD in one array; CD, CC2 and RB2 beside; the whole cell under the substrate marker, so that VSS2 stays its own net in the top | 5319 um2 | S21 at 3 GHz 7.15 to 8.46 dB, at least 3.8 dB |
| trim_dac | DAC units in one common-centroid array; bank with the servo's folds, mirrors, MB1 and the servo's pair together; the string in one array; MIMs at the edge | 23916 um2 | INL 0.09 to 0.42 LSB, at most 0.5 LSB |
| bias_gen | MN1, MN2 and MN1's copies MND and MNO as units of 2 fingers in one mirror-symmetric row with dummies and a ring; RB in one array; MPA and MPB interleaved in one diffusion, MPAC and MPBC as single fingers in ABBA order, in one VDD ring; the start-up devices and CS beside | 5200 um2 | I0 9.93 to 10.80 uA, within 6.3-16.1 uA |
| ref_divider | the 19 inner units in one array with end dummies, each tap on a line of its own apart from the string's current; RT and the bottom leg in a second array; the swap quad's NMOS and PMOS rows as four equal groups, one an output; the two SWAP inverters between kit taps | 8637 um2 | k within 1.6e-5 % of 19/7 at SWAP 0 and 1, at most 0.2 % |
| comparator | the 12 degeneration units in one common-centroid array about a centre dummy, the 14 stage-1 loads interleaved likewise; each input pair D A B B A D in an isolated p-well on its own tail; the sinks in one array of four mirrored rows; stages 2 to 5 and the kit buffer over their loads | 86665 um2 | offset sigma 1.03 mV over 10 mismatch samples at tt, at most 1.5 mV |

The six leaves come to 0.133 mm2 without the inductors, the top's MIMs and
its decoupling; the comparator is 0.087 mm2 of it, and the core's budget of
0.08 mm2 is not met yet (signoff/pending, notes/core-area-comparator.md). The
figures of the table are from the leaves' sign-off runs (`signoff run
signoff/LEAF.toml`), of revision 91fbc37 for stage1 and stage2, of the
revision that adds the MB1 servo for trim_dac, of 0ce0071 for bias_gen, of
1a399b9 for ref_divider and of 8c7ca41 for the comparator. The pictures below
are rendered from the GDS by `layout/render.py`.

The comparator's own run simulates its merged extraction (fingers merged as
the schematic splits them, every capacitor kept), as pelwideband.toml does:
finger by finger, one cmpoff run took 4.6 min in place of 1.1 before
cmpoff's decision run had a 1 ns step ceiling (now 15 s at tt). On that
netlist cmpoff at tt reads an offset of -0.57 mV, 220.8 uA and a decision
time of 40.1 ns, against -0.64 mV, 220.8 uA and 30.75 ns on the schematic;
the wiring on d1, e2, e3 and the output nets adds 3 to 5 ns each, well inside
the 200 ns of a trial.

![stage1](doc/layout_stage1.png)
![stage2](doc/layout_stage2.png)
![trim_dac](doc/layout_trim_dac.png)
![bias_gen](doc/layout_bias_gen.png)
![ref_divider](doc/layout_ref_divider.png)
![comparator](doc/layout_comparator.png)

## 6. Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic and KLayout,
OpenROAD-flow-scripts under `$FLOW_HOME` (with Yosys and OpenROAD) and the
kit's sky130_fd_sc_hd library, Python 3.11 with the packages of
`requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and the sign-off command
`signoff`, which judges every row of the
specification at every corner. Only a run whose last line reads SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list. The project is under the Apache License 2.0 (`LICENSE`).

## 7. Use

Three commands do all the set-up on a fresh machine.

```
make extracted   # the drawn leaves, extracted by signoff, fingers merged as the schematic splits them
make sim         # the whole-IP transient at tt: power-up, calibration, 3 GHz tone; prints code and gain
make test        # the measurement and logic tests (pytest)
```

`.ci/run` calls `make layout`, `make extracted` and `make test`, and then
`signoff run` on each configuration in `signoff/`. It ends by printing its wall time
and its CPU time (the user and system time of every child), from which the
wall time on a machine with fewer cores can be judged. Two clean-clone runs
of the same benches gave 176 CPU-minutes (eba5ce4, 27 min) and 224.5
CPU-minutes (76ee657, 33.3 min, printed by the run itself) on this 8-core
machine; the second comes to about 112 min on 2 cores, near CI's 120, and
is over the 30 minutes meant for 8 cores. `make signoff` runs the
sign-off of the IP alone; `make crossings` and `make mismatch` run the studies
of doc/crossings.rst, `make sweeps` the model's calibration against supply and
temperature (doc/sweeps.rst), `make plots` the datasheet's plots from the
sign-off run, and `make units` prints the value and the res/cap corner swing
of every resistor unit in `blocks/` under both of the kit's model sets
(libs.tech/combined, which signoff loads, and libs.tech/ngspice), and `make
spread` the trimmed gain's terms at the code where the loop settles, `make
vref` the code and gain with VREF 5 % off, and `make touchstone` the
S-parameter views of the calibrated IP, all outside CI. `python3
doc/tables.py build/signoff/pelwideband "sign-off run of REVISION"` writes the
results tables of this README and the datasheet from a sign-off run.

## 8. Layout of the repository

| Folder | Content |
|---|---|
| blocks/ | the analog blocks and the analog top |
| layout/ | the Magic scripts of the drawn leaves and the script that renders them |
| rtl/ | the state machine and its d_cosim wrapper |
| flow/ | the stock OpenROAD flow's configuration for the state machine |
| benches/ | ngspice benches, the decks of the command benches, the die and package fixtures, and the state machine's SystemVerilog benches |
| pelwideband/ | measurement code, the model and its fit, the finger merge and the command benches |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| studies/ | configurations of the crossings, the mismatch study and the model sweeps |
| tests/ | pytest tests, their decks and the planted faults |
| doc/ | datasheet, design review, crossings, model sweeps, plots and layout pictures |
| notes/ | design failures met, with cause and fix |
