# The I0 generator stayed off after a 1 us supply ramp

- Seen: the first startup run at tt (bias_gen with trim_dac, code 12) gave I0 = 3 pA at the end of both ramps, with ST at VDD, the mirror's gate NB at 0 V and the cascode gate VPC at 1.70 V.
- Cause: the start-up device pulled only the mirror's gate low; the cascode gate VPC is biased from a copy of MN1, which carries nothing while the core is off, so VPC followed the supply and the cascode devices stayed off.
- Fix: a second start-up device, MS4, pulls VPC low together with NB while ST is high.
- Shown by: the startup bench at tt, ss_hot, ss_cold and ff_cold, where I0 settles within 5 ns of the end of the 1 us ramp and before the end of the 100 us ramp.
