# The divider fault planted in a schematic that no bench simulates any more

- Seen: with ref_divider simulated from its extracted layout, the planted fault divider_middle_short (XRD7 left out of the schematic alone) left the simulated divider whole: `signoff run signoff/ref_divider.toml --only lvs,spec` with that patch met k_ratio on the drawn string and failed LVS (XRD1 L = 30 in the schematic, 35 in the layout), so the IP's benches would no longer see the short and model_code would not be the item that fails.
- Cause: the patch touched only blocks/ref_divider.spice; once pelwideband.toml lists ref_divider's layout, every bench simulates build/merged/ref_divider.spice, which the fault's copy did not remake.
- Fix: the patch also shorts XRD7's bar (bar 13 of the inner array) head to head in metal1 in layout/ref_divider.tcl, and the fault's build remakes build/merged/ref_divider.spice.
- Shown by: with the new patch, the patched layout matches the patched schematic and ref_divider_k reads k = 3 (k_err_pct 10.53) at tt, ss_hot and ff_cold; `signoff sim signoff/pelwideband.toml model --corner tt` misses model_code by 4 LSB (search code 15, model code 11).
