# The trimmed gain fell with the resistor corner because RL damped LPK's peak

- Seen: on the extracted leaves at the calibrated code, stage 1's gain V(D1)/V(G1) at 3 GHz moved -1.82 dB at ss_hot and +1.60 dB at ff_cold against tt, more than stage 2 (-0.97, +1.20), with LPK = 4 nH; the trimmed spread was 1.82 dB against the goal's 1.5.
- Cause: with LPK = 4 nH (75 ohm at 3 GHz) and about 1.3 pF on D1 (fitted from the stage gain at 4 and 2 nH), D1's load sits near its peak, where RL mostly damps it: d ln|Z_D1| / d ln RL is about -0.25, so with gm held at k / RS the stage gain goes as RL^-1.25 rather than RL^0. The loop holds gm R; only a load that R sets holds the gain.
- Fix: LPK 1 nH, so that D1's load is mostly RL against its capacitance; the gain that stage 1 loses at the band's top comes back from stage 2 (M2 and M3 1.8 times wider at the same density, RD 45 ohm). Trials on edited copies of the extracted leaves: LPK 2, 1 and 0.5 nH gave a spread of 1.61, 1.45 and 1.42 dB; 0.5 nH left the package's S21 at 4 GHz at ss_hot 0.015 dB under its row, 1 nH keeps 0.27 dB.
- Shown by: make spread (stage 1's share of the res/cap corner hh is -0.56 dB on revision 5bb5503, and its share at ss_hot -1.01 dB against -1.82 dB at 4 nH) and the goal s21_3g_trim_spread_db, met at 1.41 dB in the sign-off run of revision 5bb5503.
