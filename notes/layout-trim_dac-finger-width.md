# Devices drawn with their total width in every finger

- Seen: the first draft of layout/trim_dac.tcl drew rows over 100 um tall; MN2 came out as 8 fingers of 32 um.
- Cause: the kit generator's w is the width of one finger, and the script passed the schematic's total W.
- Fix: the script's mos procedure takes the total width and hands w = W / nf to the generator.
- Shown by: LVS matches every device's width within 1 % (`signoff extract signoff/trim_dac.toml`).
