# stage1 layout: li too close at the guard-ring corners

- Seen: in the first `signoff run signoff/stage1.toml --only drc,lvs`, li.3 (0.17 um) at the four corners of the row's guard ring, 4 in KLayout and 12 in Magic; after the VSS riser was added, 2 more in KLayout at the resistor array ring's lower corners (11.83, 5.78).
- Cause: the li widened to 0.4 um under the mcon taps of the ring's sides ran to 0.165 um of the ring's top and bottom sides, and the array-ring tap sat 0.13 um from that ring's vertical side.
- Fix: the widened li on the row ring's sides stops at y = +-3.0 um (0.365 um short of the corner), and the array-ring taps sit 1.0 um in from the ring's side.
- Shown by: `signoff run signoff/stage1.toml`: drc passes with no li.3 in KLayout or Magic.
