# M1 runs 2 to 19 % above 48 x MB1

- Seen: the biasloop bench on the extracted leaves prints I(M1)/(4 I_tail) at the calibrated code as 1.12 at tt, 1.02 at ss_hot, 1.19 at ss_cold and 1.16 at ff_cold; an operating point at tt, code 12 gives D1 = 1.27 V, Y = 1.20 V, X = 1.04 V and the cascode gate G = 1.80 V.
- Cause: with RL at 4 units and LPK at 4 nH, D1 sits about 0.55 V below the supply; MCD's VGS (about 0.57 V even at 10 um) puts G above what the PMOS bank output can reach, MCD starves, G rides the rail and X settles one MCB VGS below it, so MB1 works at a lower VDS than M1. Wider MCB and MCD (up to 140 and 20 um) moved the ratio by 4 % only.
- Fix: MCB, MCD, MF and MNF are gone. MB1 takes its 14 bank units at X, and a folded-cascode servo with an NMOS input drives VB1 until X equals Y (within 2 to 6 mV from 0.55 V to VDD - 0.07 V); Y hangs under 4 units of RL's res_high_po_2p85 l=7 (48 RL exactly) and carries 14 I_dac from the NS mirror. What is left of the ratio's error is three terms that partly cancel: M1 runs 3 to 8 % below 48 MB1 because its source sits on LS's loss (6.5 mV at code 12) while D1 sits 50 to 60 mV above Y, MT runs 7 % below 24 MTD (VDS 0.3 V against the diode's 0.75 V), and MB1's bank output gives 2 to 3 % less than the tail diode's at its higher drain voltage.
- Shown by: `signoff sim signoff/pelwideband.toml biasloop` on the extracted trim_dac, one corner at a time: ratio_cal 0.981 at tt, 1.007 at ss_hot, 1.026 at ss_cold and 0.960 at ff_cold (row bias_m1_ratio, 0.95 to 1.05); with stage1's RL as 12 units of l = 7 um, a schematic operating point at code 12 gives 0.960 at ff_cold.
