# M1 runs 2 to 19 % above 48 x MB1

- Seen: the biasloop bench on the extracted leaves prints I(M1)/(4 I_tail) at the calibrated code as 1.12 at tt, 1.02 at ss_hot, 1.19 at ss_cold and 1.16 at ff_cold; an operating point at tt, code 12 gives D1 = 1.27 V, Y = 1.20 V, X = 1.04 V and the cascode gate G = 1.80 V.
- Cause: with RL at 4 units and LPK at 4 nH, D1 sits about 0.55 V below the supply; MCD's VGS (about 0.57 V even at 10 um) puts G above what the PMOS bank output can reach, MCD starves, G rides the rail and X settles one MCB VGS below it, so MB1 works at a lower VDS than M1. Wider MCB and MCD (up to 140 and 20 um) moved the ratio by 4 % only.
- Fix: none in this revision; the error enters the trimmed gain (it is largest at the cold corners) and is recorded against the 1 +- 5 % budget.
- Shown by: biasloop's ratio_cal at every corner; a fix needs MB1's drain held at D1 by a path that does not sit a VGS above it.
