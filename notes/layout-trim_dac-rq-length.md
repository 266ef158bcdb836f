# RQ at 2.9 kohm pushed the DAC's INL over half an LSB

- Seen: with RQ written as res_high_po_0p69 l=5 (2.9 kohm, the shortest body-dominated unit of that width), `signoff sim signoff/trim_dac.toml dac_inl --corner ss_hot --schematic` gave 0.544 LSB against 0.5.
- Cause: the larger drop on RQ lowers VQC, MN2's drain, by 45 mV at code 31, and MN2 leaves saturation at ss, 105 C (layout-trim_dac-bank-headroom.md).
- Fix: RQ is res_high_po_1p41 l=7 (~1.9 kohm, close to the old 2.2 kohm); a longer or shorter unit moves I(M1)/(4 I_tail) by less than 0.2 %.
- Shown by: `signoff run signoff/trim_dac.toml`: SIGNOFF PASS, INL 0.09 to 0.42 LSB on the extracted netlist.
