# Stage-2 via islands too close to the MIM bottom plates

- Seen: in the first `signoff run signoff/stage2.toml` on the drawn stage, DRC failed with 2 KLayout errors (capm.2b_a, met3 bottom plate to other met3 under 1.2 um) and 44 Magic errors (capm.11, MiM cap to unrelated metal3 under 1.34 um), at the m3 islands that carry D2 up to CD's top plate and VC2 up to CC2's; LVS matched.
- Cause: the islands sat 0.8 um from CD's bottom plate and 0.7 um from CC2's, spaced by the plain m3 rule (0.3 um); a MIM's bottom plate needs 1.2 um in the KLayout deck and 1.34 um in Magic's rules to any other m3.
- Fix: in layout/stage2.tcl the D2 island moved 0.8 um left (1.6 um clear of CD), CC2 moved 1 um right and the VC2 island is 1.5 um wide with 1.5 um to both bottom plates.
- Shown by: the next `signoff run signoff/stage2.toml`: DRC clean in KLayout and Magic, LVS matched, row s21_3g met at all three corners.
