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
        -> MB1 under cascode MCB at D1's copy -> VB1 -RB1- G1
        -> MB2/MB3 stack -> VB2, VC2;  tail diode -> ITAIL
 VREF 1.2 V -> [ref_divider: 6+7+6 units, swap quad] -> VIP/VIN -> [replica pair in stage1] -> VRP/VRN
                                                     -> VKP/VKN --------------------------> [comparator] -> CMP
 CLK 10 MHz, RST_N -> [sar_fsm.sv] <- CMP  -> CODE[4:0], SWAP, DONE, RAIL;  OVR, OVR_WORD[5:0]
```

Each analog block is one hand-written SPICE subcircuit in `blocks/`, with the
reason for each size beside the device. The inductors are lumped models with
Q = 8 at 3 GHz (`blocks/ind_q8.spice`, given to signoff through its
spice.include since the kit has none) and sit outside the drawn core. LG and
LS are the whole gate and source inductances to the board; in a package the
RFIN bond wire and LS's down-bonds are part of them. The IP has three
supplies (VDD1 for stage 1, VDD2 for stage 2, VDDA for the bias and logic) and
three grounds (VSSLS for LS's return alone, VSS2 for stage 2, VSSA for the
rest), each on pins of its own, with a damped MOS decoupling capacitor a
supply. The
state machine is `rtl/sar_fsm.sv`; in ngspice it runs in Icarus through
d_cosim, with kit buffers on every digital line. stage1, stage2 and trim_dac
are drawn in Magic (section 5); bias_gen, ref_divider and the comparator are
not drawn yet and are simulated from their schematics.

## 2. Results

The figures below come from the benches of `signoff/pelwideband.toml`; the
datasheet, doc/datasheet.rst, gives them in full with the corner figures, the
model, the sweeps, the logic and the layout, and its main table is this one.
The column "extracted" is the sign-off run of revision ed6b292 (`signoff run
signoff/pelwideband.toml`), in which stage1, stage2 and trim_dac are their
extracted layouts (capacitance only, parallel fingers merged by `make
extracted`) and the other blocks their schematics; `.ci/run` makes the same
run on a clean clone and writes its tables to
`build/signoff/pelwideband/spec/table.md` and `values.csv`. The column
"schematic" is `signoff sim signoff/pelwideband.toml amp noise cal whole drift
biasloop p1db --schematic --samples 0` on revision 7ce52d5, whose blocks,
layout scripts and state machine are those of this revision. The comparator
offset, the mismatch rows, the model and the logic are run only in the
sign-off.

The table gives the worst value over the corners tt (1.8 V, 27 C), ss_hot
(1.62 V, 105 C, res/cap high), ss_cold (1.62 V, -40 C, res/cap high) and
ff_cold (1.98 V, -40 C, res/cap low), with the corner where it falls.

| Row | Limit | Schematic (signoff sim --schematic, 7ce52d5) | Extracted (signoff run, ed6b292) | At |
|---|---|---|---|---|
| S21, 2.0-4.0 GHz, after calibration | >= 9 dB | 12.71 dB | 11.09 dB | ss_hot |
| S11, 2.0-4.0 GHz | <= -5 dB | -6.16 dB | -7.32 dB | ff_cold |
| NF, 2.0-4.0 GHz, .noise | <= 5.5 dB | 3.19 dB | 3.67 dB | ss_hot |
| Rollett K, 0.1-20 GHz, codes cal/0/31 | > 1 | 35.5 | 37.0 | ff_cold |
| abs(Delta), 0.1-20 GHz | < 1 | 0.986 | 0.986 | ff_cold |
| Bias loop phase margin, codes 0/12/31 | >= 60 deg | 78.5 deg | 77.5 deg | ff_cold |
| I0 generator start-up, 1 us and 100 us ramps | <= 1 us | - | 0.005 us | ss_cold |
| Calibration cycles after reset release | <= 40 | 26 | 26 | all |
| Code error against the 32-code sweep | <= 2 LSB | 1 LSB | 1 LSB | tt, ss_cold |
| Code error under mismatch, 20 samples at tt | <= 2 LSB | - | 1 LSB | tt |
| Cycles and code error after an OVR exit | <= 40, <= 2 LSB | 28, 1 LSB | 28, 1 LSB | all, tt |
| Comparator offset sigma, 30 samples | <= 1.5 mV | - | 0.82 mV | tt |
| Supply power after calibration | <= 30 mW at tt | 21.7 mW | 21.7 mW | tt |
| Whole IP: calibration then 3 GHz gain (whole_tt) | >= 9 dB | 15.89 dB | 14.54 dB | tt |
| Whole IP at every corner (whole) | >= 9 dB | 14.22 dB | 12.78 dB | ss_hot |
| Code held from one temperature end, S21 at the other (drift_s21) | >= 9 dB | 13.03 dB | 11.41 dB | ss_cold |
| Trimmed S21 at 3 GHz, spread from tt (goal) | <= 1.5 dB | 1.70 dB, unmet | 1.78 dB, unmet | ff_cold, ss_hot |
| Untrimmed S21 at 3 GHz, spread (printed) | - | 1.65 dB | 1.75 dB | ss_hot |
| Input P1dB at 3 GHz (stretch) | >= -18 dBm | -20.1 dBm, unmet | -19.1 dBm, unmet | tt |
| S11 stretch | <= -10 dB | -6.16 dB, unmet | -7.32 dB, unmet | ff_cold |
| Model S21 at 3 GHz against the transistors (model_s21_3g) | <= 0.5 dB | - | 0.025 dB | ss_hot |
| Model's code against the search's (model_code) | <= 1 LSB | - | 0 | all |
| SAR FSM bench: failed checks of 165 (fsm_bench) | 0 | - | 0 | - |
| SAR FSM reset test: unknown outputs (fsm_reset) | 0 | - | 0 | - |
| SAR FSM after the stock OpenROAD flow: setup / hold slack, slow and fast, 5 % derate | >= 0 ns | - | 77.48 / 0.153 ns | - |
| SAR FSM after the flow: routing violations (fsm_route) | 0 | - | 0 | - |

In that run the calibrated codes are 11 at tt and ss_hot and 12 at
ss_cold and ff_cold, and S21 at 3 GHz after calibration is 14.60, 12.84,
13.94 and 16.39 dB. The gain is flat over the band: S21 at 2 GHz less S21 at
4 GHz is 0.40 dB at tt and at most 0.65 dB at the corners. The supply power is
14.3 to 26.6 mW over the corners. Under mismatch (10 samples at tt, extracted,
`make mismatch`) the trimmed S21 at 3 GHz spreads from 14.15 to 15.36 dB. At
the crossings of the corners (`make crossings`) every block works and the IP's
rows hold; the figures are in doc/crossings.rst.

The model, `pelwideband/model.py`, holds the amplifier's equations and is
fitted at each process from the block runs of `benches/model_grid.sp`; it
finds the calibrated code itself and gives S21 at 3 GHz within 0.025 dB of
the transistors at the four corners and at tt, 105 C. On the model (`make
sweeps`, doc/sweeps.rst), calibration over 1.62-1.98 V and -40 to 105 C at the
tt, ss, ff, sf and fs processes lands on codes 9 to 16 with S21 at 3 GHz of
12.86 dB at least.

A row of the specification that is not met, or whose part is not built yet,
is listed in `signoff/pending` with its reason, and `.ci/run` prints that list.

## 3. Ports

The analog top `pelwideband` has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | AC-coupled | 50-ohm RF input |
| RFOUT | out | AC-coupled | 50-ohm RF output |
| VREF | in | 1.20 V | divider reference, 23 uA |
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

## 4. Calibration

After reset release the state machine waits 2 cycles, then tries each bit
from the MSB for 2 cycles and clears it if CMP reports the gain high. A second
pass repeats the search with the divider steps swapped and CMP inverted, so the
offsets of the replica and the comparator change sign between the passes. The
code is the rounded mean of the two results, and DONE rises 26 cycles after
reset release. The reset code is 12. When OVR falls after an override, the
search runs again and DONE rises 28 cycles after the fall.

The DAC's reference I0 comes from bias_gen, whose current holds gm RB of its
own device constant with RB of the same res_high_po unit as RL. I0 rises 1.41
times from -40 C to 105 C at ss, where the loop asks for 1.34 (one code step),
so a code found at one temperature end holds S21 at 3 GHz within 0.3 dB at the
other. The search floors rather than rounds: its code is up to 1 LSB below
the sweep's best, which the 2-LSB row allows.

## 5. Layout

stage1, stage2 and trim_dac are drawn by short Magic scripts in `layout/`,
which place the kit's device generators and standard cells and join them with
straight wires. `make layout` writes `build/layout/LEAF.gds`. Each drawn leaf
has a configuration of its own, `signoff/LEAF.toml` (kind analog, tt, ss_hot and
ff_cold), which requires zero DRC errors in KLayout's and Magic's rules, an
LVS match and one row on the leaf alone, simulated on its extracted netlist.

| Leaf | Floor plan | Area | Own row, extracted, over its 3 corners |
|---|---|---|---|
| stage1 | M1 in groups of 12 fingers with the replica halves about the centre, dummies and one guard ring; RL and RS interleaved in one array; MT and RB1 beside | 2267 um2 | gm_r RS 2.68 to 2.76, within 2.0-4.0 |
| stage2 | M2 and M3 as one cascode array with dummies and a guard ring; RD in one array; CD, CC2 and RB2 beside | 3643 um2 | S21 at 3 GHz 4.57 to 6.33 dB, at least 3.8 dB |
| trim_dac | DAC units in one common-centroid array; bank, mirrors and MB1/MCB/MCD together; the string in one array; MIMs at the edge | 19321 um2 | INL 0.09 to 0.44 LSB, at most 0.5 LSB |

The drawn core is 0.025 mm2 without the inductors and the top's MIMs. The
pictures below are rendered from the GDS by `layout/render.py`.

![stage1](doc/layout_stage1.png)
![stage2](doc/layout_stage2.png)
![trim_dac](doc/layout_trim_dac.png)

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
temperature (doc/sweeps.rst), and `make plots` the datasheet's plots from the
sign-off run, all outside CI.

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
