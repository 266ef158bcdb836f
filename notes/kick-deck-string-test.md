# The kick bench kicked nothing

- Seen: the first kick bench at tt printed one ring of 47.3 % for all six cases, from a peak at RFOUT of 4.5 pV.
- Cause: the deck chose the group and the RFIN termination with string tests (`if $rfin eq short`), which ngspice's control language reads as vectors that do not exist, so every pulse stayed at zero and the figure was the ratio of two numerical residues.
- Fix: numeric loop variables and tests in benches/kick.sp, and waves.ring refuses a response below 1 uV.
- Shown by: the kick bench at tt (peaks of millivolts, rings of 1e-7 to 3e-5 %) and the test of a 5 pV response in tests/test_package.py.
