# pelwideband

pelwideband is a self-calibrating low-noise amplifier for 2.0 to 4.0 GHz on
SKY130, for a multi-band radio transceiver. It runs from 1.62 to 1.98 V over
-40 to 105 C. The input stage is a dual-resonance, inductively degenerated
nfet_01v8_lvt device with a shunt-peaked res_high_po load, followed by a
cascode stage into the 50-ohm port. At power-up a SAR state machine trims the
bias of both stages through a 5-bit DAC until a 1/8-scale replica of the input
device, loaded by res_high_po, shows gm R equal to a ratio taken from a
resistor divider, so the gain follows a resistor ratio rather than the process
and the temperature. The DAC's reference comes from an on-chip constant-gm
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
d_cosim, with kit buffers on every digital line. stage1, stage2, trim_dac and
bias_gen are drawn in Magic (section 5); ref_divider and the comparator are
not drawn yet and are simulated from their schematics.

## 2. Results

The figures below come from the sign-off run of revision 5bb5503 (`make
signoff`, that is `signoff run signoff/pelwideband.toml`, which writes its
tables to `build/signoff/pelwideband/spec/table.md` and `values.csv`); the
datasheet, doc/datasheet.rst, gives them in full. In that run stage1, stage2
and trim_dac are their extracted layouts (capacitance only, parallel fingers
merged as the schematic splits them by `make extracted`), and bias_gen,
ref_divider and the comparator their schematics, since they were not drawn
then; signoff's table therefore marks every row of the IP "measured on the
schematic", which here means that the bench's netlist holds at least one leaf
that is not drawn.

In that run every row of the specification and every row of the project is
met, and so is the goal on the trimmed spread (1.41 dB against 1.5 dB); the
four planted faults are caught. Its verdict read SIGNOFF FAIL for one reason
alone: the goal still stood in `signoff/pending`, and signoff fails a pending
row under which nothing fails. The next commit removed that row and changes
no circuit. stage1, stage2 and trim_dac each reach SIGNOFF PASS in their own
configurations. What is not built yet (two leaves undrawn, the assembled
top, the model's resistor corner) is listed in `signoff/pending`, outside
signoff's rows.

`.ci/run` on a clean clone of b75df6d, with an empty HOME, passed in 20 min on
8 cores: 329 tests, SIGNOFF PASS for pelwideband with the same figures (the
trimmed spread 1.41 dB), the four faults caught, and SIGNOFF PASS for stage1,
stage2 and trim_dac.

The table gives the worst value over the corners tt (1.8 V, 27 C), ss_hot
(1.62 V, 105 C, res/cap high), ss_cold (1.62 V, -40 C, res/cap high) and
ff_cold (1.98 V, -40 C, res/cap low), with the corner where it falls. The die
rows hold every supply pin on the bench's supply and every ground on its
ground; the package rows put the IP in the package of section 3.

| Row | Limit | Sign-off run, 5bb5503 | At |
|---|---|---|---|
| S21, 2.0-4.0 GHz, after calibration | >= 9 dB | 10.68 dB | ss_hot |
| S11, 2.0-4.0 GHz | <= -5 dB | -6.52 dB | ss_hot |
| NF, 2.0-4.0 GHz, .noise | <= 5.5 dB | 4.08 dB | ss_hot |
| Rollett K, 0.1-20 GHz, codes cal/0/31 | > 1 | 37.9 | ff_cold |
| abs(Delta), 0.1-20 GHz | < 1 | 0.981 | ss_hot |
| Bias loop phase margin (MB1 servo and MB2 loop), codes 0/12/31 | >= 60 deg | 69.1 deg | ss_hot |
| I0 generator start-up, 1 us and 100 us ramps | <= 1 us | 0.004 us | ss_cold |
| Calibration cycles after reset release | <= 40 | 26 | all |
| Code error against the 32-code sweep | <= 2 LSB | 1 LSB | tt, ff_cold |
| Code error under mismatch, 20 samples at tt, 5 at ss_cold and ff_cold | <= 2 LSB | 1 LSB | tt, ss_cold, ff_cold |
| Cycles and code error after an OVR exit | <= 40, <= 2 LSB | 28, 1 LSB | all, tt |
| Comparator offset sigma, 30 samples | <= 1.5 mV | 0.90 mV | tt |
| Supply power after calibration, all supplies | <= 30 mW at tt | 26.3 mW | tt |
| Whole IP: calibration then 3 GHz gain (whole_tt) | >= 9 dB | 14.31 dB | tt |
| Whole IP at every corner (whole) | >= 9 dB | 12.95 dB | ss_hot |
| Code held from one temperature end, S21 at the other (drift_s21) | >= 9 dB | 11.14 dB | ss_hot |
| Trimmed S21 at 3 GHz, spread from tt (goal) | <= 1.5 dB | +1.41 dB (ff_cold) and -1.36 dB (ss_hot), met | ff_cold, ss_hot |
| Untrimmed S21 at 3 GHz, spread (printed) | - | 1.33 dB | ss_hot |
| Input P1dB at 3 GHz (stretch) | >= -18 dBm | -18.4 dBm, unmet | tt |
| S11 stretch | <= -10 dB | -6.52 dB, unmet | ss_hot |
| Model S21 at 3 GHz against the transistors (model_s21_3g) | <= 0.5 dB | 0.042 dB | ss_hot |
| Model's code against the search's (model_code) | <= 1 LSB | 0 | all |
| MB1's copy, I(M1) / (4 I_tail) at the calibrated code (bias_m1_ratio) | 0.95 to 1.05 | 0.960 | ff_cold |
| In the package: Rollett K, 0.1-20 GHz, codes cal/0/31 (package_k) | >= 1.2 | 1.82 | ff_cold |
| In the package: abs(Delta) (package_delta) | < 1 | 0.978 | tt |
| In the package: S21, 2.0-4.0 GHz (package_s21) | >= 9 dB | 9.55 dB | ss_hot |
| In the package: S11, 2.0-4.0 GHz (package_s11) | <= -5 dB | -6.28 dB | ss_hot |
| In the package: NF, 2.0-4.0 GHz (package_nf) | <= 5.5 dB | 4.13 dB | ss_hot |
| In the package: largest Q of a supply resonance, 0.1-20 GHz (package_supply_q) | <= 2 | 1.33 | ff_cold |
| In the package: ring 50 ns after a ground kick, of its peak (kick_ring) | <= 1 % | 2.5e-4 % | ss_hot |
| SAR FSM bench: failed checks of 257 (fsm_bench) | 0 | 0 | - |
| SAR FSM reset test: unknown outputs (fsm_reset) | 0 | 0 | - |
| SAR FSM after the stock OpenROAD flow: setup / hold slack, slow and fast, 5 % derate | >= 0 ns | 77.35 / 0.157 ns | - |
| SAR FSM after the flow: routing violations (fsm_route) | 0 | 0 | - |

In that run the calibrated codes are 11 at tt and ss_hot, 13 at ss_cold and
12 at ff_cold, the same in the package, and S21 at 3 GHz after calibration is
14.39, 13.02, 14.23 and 15.80 dB on the die; in the package it is 13.39, 11.90,
13.10 and 14.90 dB, a spread of 1.52 dB (printed, not a row). S21 falls
across the band, by 1.83 dB from 2 to 4 GHz at tt and 1.71 to 2.15 dB at the
corners, since LPK is now small (1 nH) so that D1's load follows RL. The supply
power is 18.0 to 32.1 mW over the corners (26.3 mW at tt). The margins of the
band rows are 1.68 dB of S21 and 1.48 dB of S11 on the die, and 0.55 dB of S21
and 1.28 dB of S11 in the package. MB1's servo holds I(M1) / (4 I_tail) at
0.96 to 1.03 (1.02 to 1.19 before it). `make spread` (benches/spread.sp on
the same revision) splits the trimmed gain into its path terms at the code
where the loop settles, found between codes: the resistor and capacitor
corner moves it -0.68 dB (hh) and +0.77 dB (ll), every current +10 % moves it
+0.77 dB, and at the codes between codes the spread is 1.45 dB.

Under mismatch (10 samples at tt, extracted, `make mismatch` on revision
7ce52d5, before the package's top) the trimmed S21 at 3 GHz spread from 14.15
to 15.36 dB. At the crossings of the corners (`make crossings`, same
revision) every block worked and the IP's rows held; the figures are in
doc/crossings.rst. Neither study has been run on this revision.

The model, `pelwideband/model.py`, holds the amplifier's equations and is
fitted at each process from the block runs of `benches/model_grid.sp`; it
finds the calibrated code itself and gives S21 at 3 GHz within 0.042 dB of the
transistors at the four corners in the sign-off run of 5bb5503 (the model does
not hold the MIM plates on RFIN and RFOUT). On
the model (`make
sweeps` on revision ed6b292, doc/sweeps.rst), calibration over 1.62-1.98 V
and -40 to 105 C at the tt, ss, ff, sf and fs processes landed on codes 9 to
16 with S21 at 3 GHz of 12.86 dB at least.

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
0.5 and 1.5 nH, K at tt is 2.15 and 1.97 (1.82 at 1 nH). Stage 2's source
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

stage1, stage2, trim_dac and bias_gen are drawn by short Magic scripts in `layout/`,
which place the kit's device generators and standard cells and join them with
straight wires. `make layout` writes `build/layout/LEAF.gds`. Each drawn leaf
has a configuration of its own, `signoff/LEAF.toml` (kind analog, tt, ss_hot and
ff_cold), which requires zero DRC errors in KLayout's and Magic's rules, an
LVS match and one row on the leaf alone, simulated on its extracted netlist.

| Leaf | Floor plan | Area | Own row, extracted, over its 3 corners |
|---|---|---|---|
| stage1 | M1 in groups of 12 fingers with the replica halves about the centre, dummies and one guard ring, metal1 on M1's stripes only where strapped; RL and RS interleaved in one array; MT and RB1 beside | 2769 um2 | gm_r RS 2.64 to 2.79, within 2.0-4.0 |
| stage2 | M2 and M3 as one cascode array with dummies and a guard ring; RD in one array; CD, CC2 and RB2 beside; the whole cell under the substrate marker, so that VSS2 stays its own net in the top | 5319 um2 | S21 at 3 GHz 7.15 to 8.46 dB, at least 3.8 dB |
| trim_dac | DAC units in one common-centroid array; bank with the servo's folds, mirrors, MB1 and the servo's pair together; the string in one array; MIMs at the edge | 23916 um2 | INL 0.09 to 0.42 LSB, at most 0.5 LSB |
| bias_gen | MN1, MN2 and MN1's copies MND and MNO as units of 2 fingers in one mirror-symmetric row with dummies and a ring; RB in one array; MPA and MPB interleaved in one diffusion, MPAC and MPBC as single fingers in ABBA order, in one VDD ring; the start-up devices and CS beside | 5200 um2 | I0 9.93 to 10.80 uA, within 6.3-16.1 uA |

The drawn core is 0.037 mm2 without the inductors, the top's MIMs and the
decoupling (8400 um2 of MOS gate, not drawn yet). The figures of
the table are from the leaves' sign-off runs, of revision 91fbc37 for stage1
and stage2, of the revision that adds the MB1 servo for trim_dac and of
0ce0071 for bias_gen. The
pictures below are rendered from the GDS by `layout/render.py`.

The comparator's own run simulates its merged extraction (fingers merged as
the schematic splits them, every capacitor kept), as pelwideband.toml does:
finger by finger, one cmpoff run takes 4.6 min in place of 1.1. On that
netlist cmpoff at tt (`signoff sim signoff/pelwideband.toml cmpoff --corner
tt --samples 0`) reads an offset of -0.57 mV, 220.8 uA and a decision time of
40.1 ns, against -0.64 mV, 220.8 uA and 30.75 ns on the schematic; the wiring
on d1, e2, e3 and the output nets adds 3 to 5 ns each. cal at tt on it ends
as on the schematic: code 11 after 26 cycles, 1 LSB below the sweep's best,
28 cycles after the OVR exit, 26.3 mW.

![stage1](doc/layout_stage1.png)
![stage2](doc/layout_stage2.png)
![trim_dac](doc/layout_trim_dac.png)
![bias_gen](doc/layout_bias_gen.png)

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
`signoff run` on each configuration in `signoff/`. `make signoff` runs the
sign-off of the IP alone; `make crossings` and `make mismatch` run the studies
of doc/crossings.rst, `make sweeps` the model's calibration against supply and
temperature (doc/sweeps.rst), `make plots` the datasheet's plots from the
sign-off run, and `make units` prints the value and the res/cap corner swing
of every resistor unit in `blocks/` under both of the kit's model sets
(libs.tech/combined, which signoff loads, and libs.tech/ngspice), and `make
spread` the trimmed gain's terms at the code where the loop settles, all
outside CI.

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
