# The IP oscillates on a shared package ground

- Seen: with 1 nH (Q 20) in VDD and in VSS and the 20 pF on-chip decoupling of the single-supply top, K falls to -3.9 at tt and -4.7 at ff_cold, S22 reaches +6.6 dB, and a 1 mA kick into the die's ground with RFIN shorted leaves a steady 0.16-0.38 V oscillation at 0.67-0.73 GHz (the drawn revision's design review, finding W1); even 0.1 nH of ground shared by LS and stage 2 gives K 0.66.
- Cause: stage 2's signal current and LS's return share one ground wire, which closes a loop from the output into the input's degeneration, and the 20 pF resonates undamped with the supply and ground wires.
- Fix: three ground groups on down-bonds of their own (LS's return alone, stage 2 with four, bias and logic), three supplies, damped MOS decoupling a domain, LG and LS taken whole to the board so that the bond wire and down-bonds are their package share; stage 2 under the substrate marker so that VSS2 stays its own net.
- Shown by: the package bench (K 1.77 at least, supply Q 1.39 at most, at every corner) and the kick bench (ring under 1e-4 % of its peak 50 ns after each kick); the planted case tests/faults/stage2_ground.patch, which returns stage 2's source to LS's group, gives K -3.4 at tt.
