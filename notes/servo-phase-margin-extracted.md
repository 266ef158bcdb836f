# The servo lost 6 to 10 degrees on the extracted layout

- Seen: with CP at 4 pF the biasloop bench gave a servo margin of 78 deg (schematic) and 69.7 deg (extracted) at ss_cold, code 31; with the degenerated pair and RDG at 8 kohm the extracted margin at ss_hot, code 31 was 64.5 deg.
- Cause: the crossover rises with the code (40 to 75 MHz at code 31), and the extracted wiring on X, FX, FY and OX brings the second poles down to 150-200 MHz. At ss_hot, code 31 X is 0.59 V, so the pair's tails sit in triode (SX 0.08 V) and shunt RDG, which lifts the pair's gm.
- Fix: CP is 55 x 55 um (~6 pF) on VB1 beside CB1, and RDG is 15 kohm (2 x res_high_po_0p69 l=15).
- Shown by: `signoff sim signoff/pelwideband.toml biasloop` on the extracted trim_dac: servo margin least 90.7 deg at tt, 69.4 at ss_hot (code 31), 87.0 at ss_cold, 92.6 at ff_cold; stage 2's loop 94.7 to 94.9 deg.
