# Comparator gain error from the tail currents' drain dependence

- Seen: with body-tied pairs the DC trip sweep at tt still moved from +2.2 mV (VR common mode 0.80 V) to -3.1 mV (1.70 V) for VK = 0.16 V; equal common modes on both pairs gave 0.0 mV.
- Cause: the weak-inversion L = 2 tails lose output resistance to DIBL (their current rose 6 % from 0.35 V to 0.85 V of VDS), and the R tail's drain follows the VR common mode while the K tail's stays at 0.3 V, so the pairs' Gm ratio moved with it.
- Fix: every sink is L = 8 with 50 mV of res_high_po source degeneration (current change 1 % over the same range).
- Shown by: the sweep gives -0.3 mV to -0.8 mV over the working range (VDD - 0.5 V to VDD - 0.25 V) at ss -40 C, tt, ss 105 C and ff 105 C.
