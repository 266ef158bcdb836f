# Trimmed S21 at 3 GHz spread 1.78 dB from typical (met at the four corners at 1.41 dB since revision 5bb5503; not met between them)

- Seen: in the sign-off run on the extracted leaves, S21 at 3 GHz after calibration is 14.60 dB at tt (code 11), 12.84 dB at ss_hot (code 11), 13.94 dB at ss_cold (code 12) and 16.39 dB at ff_cold (code 12): 1.78 dB from typical at ss_hot against the goal's 1.5 dB; before trim (code 12) the spread is 1.75 dB.
- Cause: the loop holds gm RS of the replica at DC, so gain follows only where the loads follow R. Decomposed on the extracted leaves at fixed conditions one factor at a time (trim emulated by the best code of an operating-point sweep of the replica residual, then .sp): resistor and capacitor corner high -0.90 dB, 105 C -0.73 dB, ss devices -0.33 dB, 1.62 V -0.31 dB, -40 C +0.32 dB. The resistor term comes from D1's capacitance and the 50-ohm port beside RD.
- Attempt 1 (revision 1): RL = 3 units, LPK = 6 nH, RD = 8 units; 1.75 dB on schematics. Attempt 2: D1 nearer RL (RL = 4 units, LPK = 3 nH) with LG = 2.5 nH, LD = 1 nH, CD = 1.2 pF; 1.39 dB on schematics in the emulated trim, but 1.68 dB with 9.11 dB of S21 at ss_hot once stage1 and stage2 were extracted (note extraction-d1-coupling), so no margin for the binding row. Attempt 3: a smaller port term (RD = 12 units) gave 1.54 dB with S21 down to 9.04 dB on schematics; a target that rises with the resistor corner needs a divider leg whose resistor moves about twice as far as res_high_po, and the only kit type that does, res_iso_pw (+27 % at res high, 3.5e-3/K), has a voltage-dependent behavioural model on which the IP's operating point does not converge in ngspice 45 (gmin and source stepping fail).
- Shown by: goal s21_3g_trim_spread_db, listed in signoff/pending as unmet after three attempts; this revision keeps RD = 5 units and CC = 6 pF, which give the binding S21 row 2.1 dB of margin at the cost of about 0.4 dB of spread in the emulated trim (2.07 dB against 1.68 dB for attempt 2, both extracted).
- Since then: the substrate capacitance of the top's MIM plates (sign-off run of revision eb710a4) takes 0.30 to 0.37 dB off S21 at 4 GHz and widens the trimmed spread to 1.82 dB (ff_cold +1.82 dB, ss_hot -1.81 dB against 14.36 dB at tt); the binding S21 row keeps 1.72 dB and the package's S21 row 0.55 dB.
- Attempt 4: the loads balanced against the trim. The decomposition by path (make spread, benches/spread.sp: the settled code found between codes from the replica residual, then the gains along the path at 3 GHz) showed stage 1 with LPK = 4 nH losing 1.82 dB at ss_hot, because RL damped LPK's peak (note shunt-peak-damped-by-rl). LPK went to 0.5 nH, stage 2 took the gain back with M2 and M3 1.8 times wider at the same density and RD 45 ohm (21 units), and stage1's metal1 on M1 was cut to the straps (D1-S1 106 -> 52.7 fF). Trials on edited copies of the extracted leaves gave 1.42 dB; drawn, 1.75 dB, with the search one code low at ss_hot (note gain-spread-unit-tempco).
- Attempt 5: MB1 held at D1's copy by the servo (I(M1)/(4 I_tail) 0.96 to 1.03, was 1.02 to 1.19), which takes the copy error that favoured tt out of the trimmed gain. The settled-code spread fell from 1.59 to 1.36 dB, but at the FSM's codes it was 1.55 dB and the package's S21 at ss_hot fell to 8.99 dB against its row's 9 dB.
- Attempt 6: LPK 1 nH, for 0.27 dB of package S21 at 4 GHz at ss_hot (1.64 dB of spread in the amp runs at that revision), with bias_gen's RB and the divider on width-model units of l >= 5 um (RB in RL's unit, so I0 takes the loads' temperature law). The sign-off run of revision 5bb5503 (every leaf as in that revision, stage1, stage2 and trim_dac extracted) gives S21 at 3 GHz of 14.39 dB at tt (code 11), 13.02 dB at ss_hot (code 11, -1.37 dB), 14.23 dB at ss_cold (code 13) and 15.80 dB at ff_cold (code 12, +1.41 dB): the goal is met at 1.41 dB. Between the corners the goal is not met (the datasheet, section 10; signoff/pending, trim-spread-between).
- Where the spread stands: make spread on revision 5bb5503 puts the settled code between codes at 11.73 (tt), 11.43 (ss_hot), 13.32 (ss_cold) and 12.61 (ff_cold), a spread of 1.45 dB at those continuous codes (ss_hot -1.45, ff_cold +1.34); the resistor and capacitor corner gives -0.68 dB at hh and +0.77 dB at ll, shared by stage 1 and stage 2; the input match moves the other way (+0.33 dB at ss_hot) and takes part of it back; every current +10 % gives +0.77 dB, mostly stage 2's (+0.57 dB). The FSM's codes land 0.3 to 0.7 code below the continuous ones, which at these four corners happens to narrow the spread to 1.41 dB and between them can widen it.
