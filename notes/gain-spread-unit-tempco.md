# Long resistor units cost the trimmed gain one code step at ss_hot

- Seen: with stage1 and stage2 on res_high_po_2p85 l=7 units (RL 12, RS 3 a side, RD 21) and M2/M3 at 116 fingers, `signoff sim signoff/pelwideband.toml amp` on the extracted leaves trimmed to code 10 at ss_hot, S21 at 3 GHz 12.59 dB against 14.34 dB at tt (code 11): a spread of 1.75 dB against the goal's 1.5 dB. The same stage2 with the previous drawn stage1 (l = 1.5 um units, full-length metal1 on M1) trimmed to code 11 at ss_hot, 12.91 dB (-1.40 dB); the untrimmed figures at code 12 differ by 0.03 dB.
- Cause: under libs.tech/combined, which signoff loads, a 2.85 x 7 um unit rises 4.1 % from 27 to 105 C against 3.0 % for a 2.85 x 1.5 um unit (res high: +13.7 % and +13.4 %), so RS reads 1.4 % higher at ss_hot than before, relative to tt. The replica's crossing falls below code 11 there, and the search, which floors, takes code 10, 0.32 dB lower (cal at ss_hot: code 10, best code of the 32-code sweep 11; at tt 11 and 12). The loads follow R only in part (the 50-ohm port beside RD, C_D1 beside RL), so a larger R swing is a lower trimmed gain when hot.
- Fix: none inside the stages, since RS must stay RL's unit for the exact ratio. A search that rounds instead of flooring would take back up to one step; bias_gen's RB in RL's new unit (9 units of l = 7 um, the same 8.48 kohm) would give I0 the loads' temperature law.
- Shown by: the amp runs at each corner of that revision (1.75 dB at ss_hot, +1.24 dB at ff_cold). With bias_gen's RB also in RL's unit and MB1's servo, the sign-off run of revision 5bb5503 takes code 11 at ss_hot and meets the goal at 1.41 dB (note gain-spread).
