# comparator layout: the first floor plan doubled the decision time

- Seen: cmpoff at tt on signoff's extraction of the first floor plan read tdec_ns 61.6 against 30.75 on the schematic.
- Cause: stages 2-5 sat at the top and their loads at the bottom, so e2, e3 and o5 ran the cell's height in edge lines and sink-row trunks (e2 89 fF, e3n 145 fF, o5 127 fF at 10 uA, d1 165 fF with 38 fF from d1p to d1n in side-by-side trunks).
- Fix: stages 2-5 with M6 in the row over the resistors, next to their loads; RX3's far end up over its bar in metal3; the two sides of each stage apart, with a quiet trunk between them, in every channel.
- Shown by: e2 42 fF, e3 49 and 66 fF, o5 19 fF, d1p to d1n 14 fF; cmpoff at tt on the merged extraction reads tdec_ns 40.3, the rest of the 9.5 ns split among d1, e2 and e3, and the output nets (3 to 5 ns each, removing each group's capacitors).
