# The calibration bench took 14 minutes on the extracted leaves

- Seen: cal at tt with Magic's netlists of stage1, stage2 and trim_dac took 14.5 min against 2.2 min on schematics; the 34 cal runs of the sign-off would have needed over an hour on 8 cores.
- Cause: Magic extracts one device a finger, so the three leaves carry about 660 MOS instances in place of 70; the transient spends its time in their model evaluations, not in the 470 wiring capacitors.
- Fix: `make extracted` merges the parallel, equal fingers of each extracted leaf into one device (W summed, nf the count, junctions summed on their nets) and keeps every capacitor; pelwideband.toml simulates these netlists.
- Shown by: cal at tt in 3.0 min with the same code, best code, residual and power as on Magic's netlists; amp differs by 0.2 dB at 3 GHz, the gap between the kit's finger-by-finger and nf forms of the same device.
