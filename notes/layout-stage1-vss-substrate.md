# stage1 layout: MT and the resistor dummies reached VSS only through the substrate

- Seen: in the first `signoff run signoff/stage1.toml --only drc,lvs`, lvs failed with "the device at (7.505, -8.2) reaches the rest of its net only through the well or substrate", at a finger of MT, though netgen matched the netlists.
- Cause: MT's sources were tied only to MT's own guard ring, and the resistor dummies only to the array's ring, while the VSS label sits on the transistor row's ring; the three rings meet only through the p-substrate.
- Fix: metal1 risers with mcon taps join MT's ring to the row's ring (x = +-10.05 um) and the row's ring to the resistor array's ring (x = +-11.07 um).
- Shown by: `signoff run signoff/stage1.toml`: lvs passes, and build/extracted/stage1.spice has every VSS terminal on one net.
