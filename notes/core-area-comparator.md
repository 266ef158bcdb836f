# The drawn leaves outgrow the core's area target

- Seen: the leaves' own sign-off runs give 2769 (stage1), 5319 (stage2), 23916 (trim_dac), 5200 (bias_gen), 8637 (ref_divider) and 86665 um2 (comparator), 0.133 mm2 in all before the top's MIMs and decoupling, against the architecture's budget of 0.08 mm2 for the whole core.
- Cause: the comparator's offset is bought with area: each degeneration leg holds about 3800 um2 of poly and each load 2030 um2, its sinks are L = 8 devices, and every unit is a straight generator bar with its own spacing, so the comparator alone is 0.087 mm2.
- Fix: not made yet; it belongs with the core drawn whole. The offset sigma (0.90 mV over 30 samples on the schematic, 1.03 mV over 10 on the layout) leaves room against 1.5 mV to shrink the legs and loads, and bent or stacked units would pack the poly closer.
- Shown by: the comparator's area_um2 in `signoff run signoff/comparator.toml`; listed in signoff/pending as core-area.
