# Extraction took 1.4 dB of S21 at 3 GHz

- Seen: the amp bench with the first drawn stage1 and stage2 gave S21 at 3 GHz of 12.30 dB at tt against 13.7 dB on schematics, and 9.18 dB least over the band at ss_hot, 0.2 dB over the row.
- Cause: stage1's extracted netlist holds 106 fF between D1 and S1 and 138 fF on D1 in all; the 96 finger stripes of M1 run full length in li and m1 0.25 um apart, so the coupling comes with the finger count. Stage 2 loses another 0.3 dB to its own wiring and to the finger-by-finger model at ss.
- Fix: RD = 5 units (63 ohm), CC = 6 pF and LPK = 4 nH lift the extracted gain by about 2 dB, at the price of a larger port term in the trimmed spread.
- Shown by: row s21_band on the extracted leaves, 11.09 dB at ss_hot.
