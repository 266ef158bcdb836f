# comparator layout: the K pair's source wiring was 44 ohm longer than the R pair's

- Seen: by hand, on the floor plan of the first signed-off revision (the extraction is capacitance only, so no bench can show it): srp/srn and skp/skn reached their pairs from the left edge line along the channel under the pairs, about 55 um of 0.3 um metal2 to the R well's centre and 160 um to the K well's.
- Cause: routing by edge lines puts each trunk's feed at the cell's left edge; the 105 um of metal2 between them is 44 ohm in series with 4.2 kohm legs, which moves the K pair's Gm by about 0.8 % against the R pair's, 1.3 mV at k dV = 0.16 V.
- Fix: the four source nets join their legs by metal3 lines in the gap between the two wells, so every leg has the same trunk length to its pair, and the legs' equal centroid in the RS array leaves about 1 ohm between them; the supply trunks under the resistors are 2 um wide.
- Shown by: the drawn trunks (layout/comparator.tcl, source nets); LVS still matches and drc passes in `signoff run signoff/comparator.toml`.
