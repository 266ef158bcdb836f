# Trimmed S21 at 3 GHz spreads 1.75 dB from typical

- Seen: in the sign-off run of the schematic, S21 at 3 GHz after calibration is 15.24 dB at tt (code 12), 13.49 dB at ss_hot (code 12), 14.33 dB at ss_cold (code 6) and 16.54 dB at ff_cold (code 13): 1.75 dB from typical at ss_hot against the goal's 1.5 dB. Before trim (code 12 everywhere) the spread is the same 1.75 dB.
- Cause: the loop holds gm RS of the replica at DC, but the matched input stage's transconductance goes as wT / (2 w Rs), and D1's capacitance shunts RL at 3 GHz; at ss_hot the slow, hot devices lose fT while the high res corner makes the loop lower gm further (second review, case S1). The code does not move at ss_hot, so the trim cannot help there.
- Attempt 1 (this design): RL = 3 units, M2 = 320 um at M1's density, LPK = 6 nH; spread 1.75 dB. Attempts still to make: a narrower M2 at a higher density to cut D1's capacitance, and a replica load that carries part of the RF roll-off.
- Shown by: goal s21_3g_trim_spread_db, which stays in signoff/pending until it is met or three attempts are recorded.
