# pelwideband

pelwideband is a self-calibrating low-noise amplifier for 2.0 to 4.0 GHz on
SKY130, for a multi-band radio transceiver. It runs from 1.62 to 1.98 V over
-40 to 105 C. The input stage is a dual-resonance, inductively degenerated
nfet_01v8_lvt device with a shunt-peaked res_high_po load, followed by a
cascode stage into the 50-ohm port. At power-up a SAR state machine trims the
bias of both stages through a 5-bit DAC until a 1/8-scale replica of the input
device, loaded by res_high_po, shows gm R equal to a ratio taken from a
resistor divider, so the gain follows a resistor ratio rather than the process
and the temperature.

## 1. Block diagram

```
 RFIN -CB-LG-+-G1 [stage1: M1 lvt 480 um]  D1 -CC- G2 [stage2: M2/M3 cascode]  D2 -CO- RFOUT
             S1 -LS- VSS   RL (PK1) LPK VDD        RD || LD || CD to VDD
 IREF (10 uA sink) -> [trim_dac: I = I0 (0.40 + 0.04 code), PMOS cascode bank]
                      -> MB1 under cascode MCB at D1's copy -> VB1 -RB1- G1
                      -> MB2/MB3 stack -> VB2, VC2;  tail diode -> ITAIL
 VREF 1.2 V -> [ref_divider: 6+7+6 units, swap quad] -> VIP/VIN -> [replica pair in stage1] -> VRP/VRN
                                                     -> VKP/VKN --------------------------> [comparator] -> CMP
 CLK 10 MHz, RST_N -> [sar_fsm.sv] <- CMP  -> CODE[4:0], SWAP, DONE;  OVR, OVR_WORD[5:0]
```

Each analog block is one hand-written SPICE subcircuit in `blocks/`, with the
reason for each size beside the device. The inductors are lumped models with
Q = 8 at 3 GHz (`blocks/ind_q8.spice`) and sit outside the drawn core. The
state machine is `rtl/sar_fsm.sv`; in ngspice it runs in Icarus through
d_cosim, with kit buffers on every digital line.

## 2. Results

The figures below come from the schematic (no layout is drawn yet), from the
benches of `signoff/pelwideband.toml`, in the run named in the last column.
"CI" is `signoff run signoff/pelwideband.toml` as `.ci/run` calls it on a
clean clone of this revision; its tables are written to
`build/signoff/pelwideband/spec/table.md` and `values.csv`.

The table gives the worst value over the corners tt (1.8 V, 27 C), ss_hot
(1.62 V, 105 C, res/cap high), ss_cold (1.62 V, -40 C, res/cap high) and
ff_cold (1.98 V, -40 C, res/cap low), with the corner where it falls.

| Row | Limit | Worst (schematic) | At | Run |
|---|---|---|---|---|
| S21, 2.0-4.0 GHz, after calibration | >= 9 dB | 10.54 dB | ss_hot | CI, bench amp |
| S11, 2.0-4.0 GHz | <= -5 dB | -6.50 dB | ff_cold | CI, bench amp |
| NF, 2.0-4.0 GHz, .noise | <= 5.5 dB | 3.50 dB | ss_hot | CI, bench noise |
| Rollett K, 0.1-20 GHz, codes cal/0/31 | > 1 | 63.5 | ff_cold | CI, bench amp |
| abs(Delta), 0.1-20 GHz | < 1 | 0.984 | ff_cold | CI, bench amp |
| Bias loop phase margin, codes 0/12/31 | >= 60 deg | 78.8 deg | tt | CI, bench biasloop |
| Calibration cycles after reset release | <= 40 | 26 | all | CI, bench cal |
| Code error against the 32-code sweep | <= 2 LSB | 1 LSB | ss_cold, ss_hot, ff_cold | CI, bench cal |
| Code error under mismatch, 20 samples at tt | <= 2 LSB | 1 LSB | tt | CI, bench cal |
| Comparator offset sigma, 30 samples | <= 1.5 mV | 0.82 mV | tt | `signoff sim signoff/pelwideband.toml cmpoff --samples 30` |
| Supply power after calibration | <= 30 mW at tt | 21.4 mW | tt | CI, bench cal |
| Whole IP: calibration then 3 GHz gain (whole_tt) | >= 9 dB | 15.13 dB | tt | CI, bench whole |
| Whole IP at every corner (whole) | >= 9 dB | 13.38 dB | ss_hot | CI, bench whole |
| Trimmed S21 at 3 GHz, spread from tt (goal) | <= 1.5 dB | 1.75 dB, unmet | ss_hot | CI, bench amp |
| Untrimmed S21 at 3 GHz, spread (printed) | - | 1.75 dB | ss_hot | CI, bench amp |
| Input P1dB at 3 GHz (stretch) | >= -18 dBm | -19.6 dBm, unmet | tt | CI, bench p1db |
| S11 stretch | <= -10 dB | -6.50 dB, unmet | ff_cold | CI, bench amp |
| Code held from -40 C, measured at 105 C (drift_s21) | >= 9 dB | 8.36 dB, unmet | ss_cold | CI, bench drift |
| Model S21 against transistors | <= 0.5 dB | not built | - | - |

The calibrated codes are 12 at tt and ss_hot, 6 at ss_cold and 13 at
ff_cold. S21 at 3 GHz after calibration is 15.24, 13.49, 14.33 and 16.54 dB
at those corners. The supply power is 13.2 to 25.1 mW over the corners.

A row of the specification that is not met, or whose part is not built yet,
is listed in `signoff/pending` with its reason, and `.ci/run` prints that list.

## 3. Ports

The analog top `pelwideband` has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | AC-coupled | 50-ohm RF input |
| RFOUT | out | AC-coupled | 50-ohm RF output |
| IREF | out | ~0.65 V | 10 uA reference current, sunk by the host |
| VREF | in | 1.20 V | divider reference, 23 uA |
| CODE4..CODE0 | in | CMOS | bias code from the state machine |
| SWAP | in | CMOS | swaps both divider steps for the second pass |
| CMP | out | CMOS | comparator output, 1 when the replica gain is high |
| VDD, VSS | supply | 1.62-1.98 V | |

The state machine's ports are clk, rst_n, cmp, ovr and ovr_word[5:0] in, and
code[4:0], swap and done out. While ovr is high, code and swap follow
ovr_word (bit 5 is swap) and done is low; the search restarts when ovr falls.

## 4. Calibration

After reset release the state machine waits 2 cycles, then tries each bit
from the MSB for 2 cycles and clears it if CMP reports the gain high. A second
pass repeats the search with the divider steps swapped and CMP inverted, so the
offsets of the replica and the comparator change sign between the passes. The
code is the rounded mean of the two results, and DONE rises 26 cycles after
reset release. The reset code is 12, which is the typical corner's code.

## 5. Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3.11 with
the packages of `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and the
sign-off command `signoff`, which judges every row of the specification at
every corner. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

## 6. Use

Two commands do all the set-up on a fresh machine.

```
make sim     # the whole-IP transient at tt: power-up, calibration, 3 GHz tone; prints code and gain
make test    # the measurement and logic tests (pytest)
```

`.ci/run` calls `make test` and then `signoff run` on each configuration in
`signoff/`. `make signoff` runs the sign-off alone.

## 7. Layout of the repository

| Folder | Content |
|---|---|
| blocks/ | the analog blocks and the analog top |
| rtl/ | the state machine and its d_cosim wrapper |
| benches/ | ngspice benches and their fixtures |
| pelwideband/ | measurement code and the command benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their decks and the planted faults |
| doc/ | design review |
| notes/ | design failures met, with cause and fix |
