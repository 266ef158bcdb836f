# Comparator gain error from the R pair's body effect

- Seen: a DC sweep of the first-cut comparator at tt (bodies at VSS, VK = 0.16 V) put the trip point 4.7 mV above VK at a VR common mode of 0.80 V and 8.1 mV below it at 1.70 V, a gain error of -5 % to +3 % that the two-pass mean does not remove.
- Cause: the R pair's sources follow VR from 0.2 V to 1.2 V while the K pair's stay near 0.4 V, so body effect gives the two degenerated pairs different gm and hence different Gm.
- Fix: both input pairs sit in isolated p-wells (deep n-well), each well tied to its own tail node, so both pairs work at the same source-body voltage.
- Shown by: the same sweep gives +2.2 mV to -3.1 mV; the rest comes from the tail currents (see the note on their drain dependence).
