# The bank's reference sink ran out of headroom at high codes

- Seen: the first run of benches/dac_inl.sp on the schematic (`signoff sim signoff/trim_dac.toml dac_inl --schematic`) gave an INL of 1.27 LSB at tt and 5.54 LSB at ss_hot against 0.5 LSB; the DAC current itself was linear within 0.03 LSB.
- Cause: each bank unit (one 2/0.5 um finger) ran at up to 16 uA, so the bank's VSG plus the drop on RQ left VQC at 0.17 V at code 31, ss 105 C; MN2 (VDSAT 0.28 V) fell into triode from code 19 and its copy of I_dac sagged by 23 %.
- Fix: a bank unit is now two 2/0.5 um fingers, the NS mirror unit two 4/2 um fingers, and RQ is halved to l = 3.5 um; MN2 keeps 0.11 V above VDSAT at code 31, ss 105 C, and VQC rises from 0.17 to 0.32 V there.
- Shown by: `signoff run signoff/trim_dac.toml` on the extracted netlist: INL 0.40 LSB at tt, 0.21 at ff_cold, 0.86 at ss_hot; the part left at ss_hot is the replica tail copy in triode (layout-trim_dac-tail-triode.md).
