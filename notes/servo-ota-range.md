# The servo OTA of the MB1 reference left its input range

- Seen: with a 5-transistor OTA forcing X = Y, the operating point at ss_cold code 0 had M1 at 0.25 mA, and at tt code 31 and ss_cold codes 16-31 MB1's drain fell to 0.03 V with M1 at 12-15 mA.
- Cause: at ss, -40 C and 1.62 V the pfet VSG reaches 1.1 V, so an NMOS pair under a PMOS mirror takes a common mode of only 0.65-1.0 V, while X spans VDD - 0.3 V down to 0.5 V over the codes; followers that shifted X and Y down pushed the low end out instead.
- Fix: the OTA was replaced by the cascode MCB and the diode MCD (no amplifier in the loop), see mb1-vds-tracking.md. That cascode could not hold X at D1 (mb1-cascode-headroom.md); the servo that replaced it is a folded cascode whose NMOS pair drains into the fold sources at VDD - 0.1 V, so no PMOS VSG limits its common mode (0.55 V to VDD - 0.07 V).
- Shown by: the code sweeps at tt, ss_cold and ff_cold over codes 0-31 (no latched state), and the biasloop bench at codes 0, 12 and 31.
