# DAC units too far from a well tap

- Seen: `signoff run signoff/trim_dac.toml` failed drc with 96 of Magic's LU.3 (P-diff distance to N-tap must be < 15 um) in the DAC rows.
- Cause: each row of 17 units (88 um) was tied only by the guard rings of its two end dummies.
- Fix: an n-tap strip runs along every DAC row between the units and the channel, contacted to metal1 at every VDD line that crosses it.
- Shown by: drc passes in `signoff run signoff/trim_dac.toml` (KLayout and Magic).
