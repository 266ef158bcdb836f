# pfet_01v8 at W = 4 um, nf = 2 has no valid model

- Seen: the first operating point of the whole IP stopped with "Vsat at current temperature is not positive" on trim_dac's XMU1 (pfet_01v8 L=4 W=4 nf=2); W=4 nf=2 also fails at L=2 and L=3, while nf=1 and nf=10, 16, 25 pass.
- Cause: the kit's continuous pfet model selects a bin for that finger count and width whose Vsat extrapolates negative.
- Fix: every 2-finger pfet of 2 um fingers is written as two single-finger instances (XMU1A/B, XMPCA/B, XMPCCA/B, XMPGA/B, XMPGCA/B); the bank pairs later became single nf=4 devices (XMPC, XMPCC, XMPG, XMPGC) when each bank unit grew to two fingers, a finger count that has a valid bin.
- Shown by: the operating point of the whole IP converges at tt, ss and ff with these devices.
