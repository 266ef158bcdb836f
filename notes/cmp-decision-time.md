# Comparator decision time over 50 ns

- Seen: the first three-stage cut took 125 ns to decide a 2 mV overdrive after -50 mV at tt, and a later five-stage cut 50.6 ns at ss_hot in cmpoff (res and cap high).
- Cause: stage 1 has a gain of ~1 on 6.8 kohm loads, so its crossing takes ~3.3 time constants of a node loaded by the offset-sized stage 2 gate (~6 fF/um2) and the input devices' drains; stage 3 then recovered from a 1 V saturated swing.
- Fix: input devices W = 160, L = 2 (half the drain junction at the same area), stage 2 cut to 60 um2 (cmpoff's 30-sample offset sigma rose from 0.72 mV to 0.82 mV), and a 50 kohm resistor across the stage 3 outputs to limit their swing.
- Shown by: cmpoff's tdec_ns is 31 ns at tt, 37 ns at ss_cold, 41 ns at ss_hot and 25 ns at ff_cold.
