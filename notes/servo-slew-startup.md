# The MB1 servo reached its bias 2 us after the supply ramp

- Seen: with the first servo (one tail of I_dac, folds of 2 units), a transient of the cal deck at ss_cold showed VB1 rising at 0.5 V/us and settling at 3.2 us, after reset release at 2 us, so the first pass of the search ran on a bias still moving (the code came out 1 LSB from the sweep's best only by the second pass); the startup deck with M1's and M2's gate networks (6.6 pF behind RB1) gave servo_settle_us = 2.0 at ss_cold on the schematic.
- Cause: a folded cascode slews at its tail current, I_dac = 6.3 uA at ss, -40 C, into the 6.5 pF on VB1 and M1's gate network. A larger tail alone raised the pair's gm with it and cost phase margin, and with 2-unit fold cascodes FY rose during the slew until its source gave 18 of its 25 uA.
- Fix: each input has a 2-unit tail of its own and RDG (2 x res_high_po_0p69 l=15, ~15 kohm) between the sources, so the slew current is 4 I_dac while the small-signal gm stays low; the fold sources are 4 units and their cascodes 4 units at half density.
- Shown by: `signoff sim signoff/pelwideband.toml startup --corner ss_cold` on the extracted trim_dac: servo_settle_us 0.67, servo_error_mv 3.7; the cal bench at tt: 26 cycles, 1 LSB.
