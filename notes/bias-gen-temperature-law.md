# The first constant-gm cut rose 1.55 times from -40 C to 105 C

- Seen: the first bias_gen (MN2 = 4 x MN1, nfet_01v8 L = 2 at 0.5 uA/um, RB of 16 units) gave I0(105 C)/I0(-40 C) = 1.547 at ss with res high and 1.515 at tt, in operating points of the generator on trim_dac's reference diode; the calibration codes at ss_cold and ss_hot (6 and 12 with a fixed I0) ask for 1.375.
- Cause: a beta multiplier in weak inversion holds gm RB, which gives I0 near n VT ln K / RB, a PTAT current over a resistor with a small positive tempco (about 1.51 from -40 C to 105 C); the input device at L = 0.15 needs less.
- Fix: K = 8, L = 1 for MN1 and MN2 with 2.5 um fingers, RB 27 units; short-channel effects of the pair bring the ratio down to 1.406 at ss and 1.383 at tt, with 10.1 uA at tt.
- Shown by: the startup bench (i0_ratio 1.406 at ss, 1.368 at ff) and the drift bench, where the search finds the same code at -40 C and at 105 C at ss.
