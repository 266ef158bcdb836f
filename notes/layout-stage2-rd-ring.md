# Stage-2 ring contacts clashed with the RD array's own ring

- Seen: with RD cut from 8 to 5 units, `signoff run signoff/stage2.toml` failed DRC with 68 licon.2 errors (contact spacing under 0.17 um) in both KLayout and Magic along y = 15.585, the top side of the cascode's guard ring; 4, 6 and 7 units failed the same way.
- Cause: the cascode ring's top side is also the bottom side of the RD array's generated ring; at 8 units both rings are the same width and their contact rows coincide, at any other count the script's contact row and the generator's sit out of step on the same tap.
- Fix: layout/stage2.tcl draws the top-side contacts only where the RD array's ring does not cover the side.
- Shown by: `signoff run signoff/stage2.toml` with RD at 5 units: DRC clean in KLayout and Magic, LVS matched.
