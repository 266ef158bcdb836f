# Gain tilts 5 dB in the package

- Seen: the first package bench at tt, code 11, with 10 pF and 12 ohm of damped decoupling a domain, gives S21 of 15.9, 13.2 and 10.2 dB at 2, 3 and 4 GHz, against 13.1, 14.4 and 12.8 dB on the die; with ideal supplies in the package it is 12.7, 13.6 and 12.0 dB.
- Cause: stage 2's LD reaches the 50-ohm output only through VDD2, so the supply's 8 to 10 ohm in band sits in series with LD (12.6 ohm at 2 GHz) and takes away the shunt that flattens the bottom of the band; the two down-bonds of VSS2 (0.25 nH) degenerate M2 by a further 0.7 dB at 4 GHz.
- Fix: VDD2 decoupled by 38 pF of MOS capacitance behind 2.7 ohm (the wires' resonance at 0.8 GHz with a Q under 2), four down-bonds for VSS2, and LG's on-chip share cut by the RFIN bond wire.
- Shown by: the package bench at tt (S21 12.2, 13.0 and 11.7 dB at 2, 3 and 4 GHz) and at every corner (least 9.56 dB at ss_hot).
