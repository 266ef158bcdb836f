# Via enclosures and MIM spacing in the first drawn wiring

- Seen: the first Magic check of layout/trim_dac.tcl had 6,076 metal1-over-via1 enclosure errors, 343 metal3-over-via2, and 12 capm.11 (MIM to unrelated metal3 under 1.34 um).
- Cause: risers as narrow as the vias ended flush with them, and the top-plate via3 of CB1 and CB2 sat 1.0 um above the MIM.
- Fix: metal1 pads of 0.26 x 0.4 um at every via1, metal3 lines of 0.34 um, trunks running 0.4 um past their last via, and top-plate via3 1.6 um clear of the MIM.
- Shown by: drc passes in `signoff run signoff/trim_dac.toml` (KLayout and Magic).
