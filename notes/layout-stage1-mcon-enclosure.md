# stage1 layout: mcon on MT's guard ring without metal1 around it

- Seen: in the first `signoff run signoff/stage1.toml --only drc,lvs`, 20 of KLayout's 791_m1.4 (m1 enclosure of mcon, 0.03 um) and 20 of Magic's met1.4 along both sides of MT's guard ring, near (-10.1, -7.1).
- Cause: the mcon strip that ties MT's sources to its ring was painted 3.4 um long on the ring's li, but metal1 covered it only under the short via1 pad of the source strap.
- Fix: metal1 0.4 um wide now covers the whole tap strip and runs on as the VSS riser to the row's guard ring.
- Shown by: `signoff run signoff/stage1.toml`: drc passes with no met1.4 or 791_m1.4.
