# comparator layout: two lines of one net met a trunk 0.03 um apart

- Seen: `signoff run signoff/comparator.toml --only drc`, once the pair row's drains came down into the channel over stages 2-5: KLayout m1.2 and via.2, Magic met1.2 and via1 spacing at (10.5, 279.9); LVS still matched.
- Cause: a d1 stripe line from the pair row and M2's gate line from below, both d1, reached their trunk 0.03 um apart, so their via1 pads overlapped; the channel routine only refused lines of two nets that meet.
- Fix: the routine also refuses lines of one net that meet off the same x, and the pair row stands 0.5 um right, where no line meets another.
- Shown by: drc passes in KLayout and Magic (`signoff run signoff/comparator.toml`), and the script runs without a refusal.
