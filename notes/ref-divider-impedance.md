# Divider taps 13 % higher in impedance with 356-ohm units

- Seen: with the inner taps as 6 + 7 + 6 units of res_high_po_5p73 l=5 (356 ohm) and the string sized for dV ~50 mV (49 mV) and a 1.0 V common mode, the string carries 19.7 uA and each output's source impedance through the swap quad (W = 8) rose by 12 to 14 %: 14.1 kohm at VKN at ss, -40 C, 1.62 V, against 12.6 kohm with the 314-ohm units, in hand runs of the divider alone (operating point, then the impedance at 1 Hz with 3 pF on each output).
- Cause: dV is 7 units times the string current, so a larger unit at the same dV needs less current and a longer string, and each tap's impedance grows with the string; at tt and ff the string's share is most of it, at ss and -40 C the quad's on-resistance (about 2.2 kohm at VKN) adds.
- Fix: RT and the bottom leg are 1 and 7 units of res_high_po_1p41 l=25.07, each worth 17 inner units (21.7 uA, dV 54 mV, common mode 0.995 V), and the swap quad is W = 20. The worst output, VKN, is then 12.2 kohm (ss, 105 C) against 12.6 kohm before (ss, -40 C), and every output stays at or below its old worst; at tt and ff_cold the outputs are up to 5 % above their old values there, which the quad cannot offset since the string dominates.
- Shown by: the same hand runs, and a swap step at ss, -40 C and at ss, 105 C, with the comparator on VKP/VKN and 150 fF on VIP/VIN: VKP - VKN is within 0.3 mV of its final value 80 ns after the swap and within 0.12 mV at 100 ns (0.2 mV and 0.015 mV with the old divider), against a step of 0.29 V; the cal bench at tt and ss_cold finds the same codes (11 and 12) as before.
