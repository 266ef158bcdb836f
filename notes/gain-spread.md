# Trimmed S21 at 3 GHz spreads 1.78 dB from typical

- Seen: in the sign-off run on the extracted leaves, S21 at 3 GHz after calibration is 14.60 dB at tt (code 11), 12.84 dB at ss_hot (code 11), 13.94 dB at ss_cold (code 12) and 16.39 dB at ff_cold (code 12): 1.78 dB from typical at ss_hot against the goal's 1.5 dB; before trim (code 12) the spread is 1.75 dB.
- Cause: the loop holds gm RS of the replica at DC, so gain follows only where the loads follow R. Decomposed on the extracted leaves at fixed conditions one factor at a time (trim emulated by the best code of an operating-point sweep of the replica residual, then .sp): resistor and capacitor corner high -0.90 dB, 105 C -0.73 dB, ss devices -0.33 dB, 1.62 V -0.31 dB, -40 C +0.32 dB. The resistor term comes from D1's capacitance and the 50-ohm port beside RD.
- Attempt 1 (revision 1): RL = 3 units, LPK = 6 nH, RD = 8 units; 1.75 dB on schematics. Attempt 2: D1 nearer RL (RL = 4 units, LPK = 3 nH) with LG = 2.5 nH, LD = 1 nH, CD = 1.2 pF; 1.39 dB on schematics in the emulated trim, but 1.68 dB with 9.11 dB of S21 at ss_hot once stage1 and stage2 were extracted (note extraction-d1-coupling), so no margin for the binding row. Attempt 3: a smaller port term (RD = 12 units) gave 1.54 dB with S21 down to 9.04 dB on schematics; a target that rises with the resistor corner needs a divider leg whose resistor moves about twice as far as res_high_po, and the only kit type that does, res_iso_pw (+27 % at res high, 3.5e-3/K), has a voltage-dependent behavioural model on which the IP's operating point does not converge in ngspice 45 (gmin and source stepping fail).
- Shown by: goal s21_3g_trim_spread_db, listed in signoff/pending as unmet after three attempts; this revision keeps RD = 5 units and CC = 6 pF, which give the binding S21 row 2.1 dB of margin at the cost of about 0.4 dB of spread in the emulated trim (2.07 dB against 1.68 dB for attempt 2, both extracted).
- Since then: the substrate capacitance of the top's MIM plates (sign-off run of revision eb710a4) takes 0.30 to 0.37 dB off S21 at 4 GHz and widens the trimmed spread to 1.82 dB (ff_cold +1.82 dB, ss_hot -1.81 dB against 14.36 dB at tt); the binding S21 row keeps 1.72 dB and the package's S21 row 0.55 dB.
