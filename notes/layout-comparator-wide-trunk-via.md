# comparator layout: the wide supply trunks' vias stood off their edge lines

- Seen: `signoff run signoff/comparator.toml --only lvs,drc` after VSS and VDD under the resistors became 2 um trunks: KLayout m3.1 and m3.4, Magic met3.4 at (-4.7, 2.9) and (-4.0, 0.6).
- Cause: each wide trunk meets its edge line through three via2 across its width, and the edge line still ended 0.5 um past the trunk's centre line.
- Fix: an edge line spans the whole width of its trunks, and 0.35 um past them.
- Shown by: drc passes in KLayout and Magic in the same run.
