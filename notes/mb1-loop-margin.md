# The MB1 reference loop had 28 degrees of phase margin

- Seen: the biasloop bench at tt gave 29 deg at code 0 and 28 deg at code 12 for the stage-1 reference, loop gain about 100.
- Cause: the high-impedance node P (cascode drain, MF's gate) and VB1 (MF's source, 2 pF) made two poles within a decade of each other.
- Fix: P carries the dominant pole (XCP, about 4 pF), VB1 keeps 0.5 pF as the RF ground of RB1, and MF runs at 4 I_dac, which puts VB1's pole well above the crossover.
- Shown by: the biasloop bench at tt: 79 deg least over codes 0, 12 and 31.
