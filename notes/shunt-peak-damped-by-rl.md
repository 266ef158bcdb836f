# The trimmed gain falls with the resistor corner because RL damps LPK's peak

- Seen: on the extracted leaves at the calibrated code, stage 1's gain V(D1)/V(G1) at 3 GHz moves -1.82 dB at ss_hot and +1.60 dB at ff_cold against tt, more than stage 2 (-0.97, +1.20), with LPK = 4 nH; the trimmed spread is 1.82 dB against the goal's 1.5.
- Cause: with LPK = 4 nH (75 ohm at 3 GHz) and about 1.3 pF on D1 (fitted from the stage gain at 4 and 2 nH), D1's load sits near its peak, where RL mostly damps it: d ln|Z_D1| / d ln RL is about -0.25, so with gm held at k / RS the stage gain goes as RL^-1.25 rather than RL^0. The loop holds gm R; only a load that R sets holds the gain.
- Fix: LPK 1 nH, so that D1's load is RL against its capacitance, without a peak; the gain that stage 1 loses at the band's top comes back from stage 2 (M2 and M3 1.8 times wider at the same density, RD 45 ohm). Trials on edited copies of the extracted leaves: LPK 2, 1 and 0.5 nH with stage 2 unchanged or widened gave a spread of 1.61, 1.45 and 1.42 dB (the last with band-minimum S21 10.86 dB at ss_hot).
- Shown by: make spread (stage 1's share of the res/cap corner hh falls to -0.28 dB) and the goal s21_3g_trim_spread_db in the sign-off run.
