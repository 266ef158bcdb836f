# The comparator bench ran four times longer than its analysis needs

- Seen: with the comparator drawn, cmpoff took 65 s a run at tt (`signoff sim signoff/pelwideband.toml cmpoff --corner tt`), 40 runs a sign-off with its mismatch samples, and the sign-off of revision 0f06ba9 used 247 CPU-minutes.
- Cause: its decision-time transient, `tran 0.1n 23.5u 20.9u`, has no step ceiling, so ngspice caps every step at the 0.1 ns print step over all 23.5 us.
- Fix: a 1 ns ceiling (`tran 0.1n 23.5u 20.9u 1n`); the PWL corners of the overdrive steps still set breakpoints where the decision happens.
- Shown by: the same run at tt in 15 s, offset -0.5706 mV unchanged and tdec 40.05 ns against 40.1 ns.
