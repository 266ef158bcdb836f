# The finger merge wrote trim_dac's bit 1 as the pfet bin that has no valid model

- Seen: build/merged/trim_dac.spice held bit 1 as one pfet_01v8 W=4 nf=2 (XMU1A and XMU1B's two fingers merged), with no warning as the model check is off; dac_inl on that netlist (signoff/trim_dac.toml with `extracted` set to it, a scratch copy) read bit1_ratio 2.0087 at ss_hot and 1.9846 at ff_cold, against 1.9982 and 1.9986 on signoff's finger-by-finger extraction (`signoff sim signoff/trim_dac.toml dac_inl --corner tt,ss_hot,ff_cold`).
- Cause: pelwideband.merge merged every group of parallel, equal fingers into one device, whatever split the schematic gives them; the schematic writes bit 1 as two single fingers because the W=4 nf=2 bin is invalid (note "pfet_01v8 at W = 4 um, nf = 2 has no valid model").
- Fix: the merge reads the leaf's schematic (blocks/LEAF.spice, passed by `make extracted`) and writes each group as the schematic's devices at that position, each with its nf; a finger count other than the schematic's fails the merge.
- Shown by: the merged trim_dac holds bit 1 as two W=2 nf=1 devices, and dac_inl on it reads bit1_ratio 1.9975, 1.9985 and 1.9983 at tt, ss_hot and ff_cold; stage1 and stage2 merge as before.
