# Comparator mirror stage could not pull below its balance point

- Seen: in the first cut of the mirror-loaded stage 4 (PMOS L = 0.5), a 2 mV-overdrive step at tt left n4 hovering at 0.69 V, 0.04 V from the mirror diode's 0.73 V, and CMP took 60 ns.
- Cause: the L = 0.5 PMOS needs ~1.1 V of Vsg, so the diode sat below the stage's own tail node; with 1.62 V and ss, -40 C (1.15 V of Vsg) the stage has no swing at all.
- Fix: L = 0.15 PMOS (0.93 V of Vsg at ss, -40 C) and a 0.75 V drop in the stage 3 loads, which puts stage 4's input near 1.05 V at every supply.
- Shown by: n4 now falls to ~0.4 V at ss, 105 C, 1.62 V, and cmpoff's tdec_ns is 41 ns there.
