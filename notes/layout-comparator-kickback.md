# comparator layout: CMP kicked the inputs as the deck read the trip point

- Seen: cmpoff at tt on the first merged extraction (`signoff sim signoff/pelwideband.toml cmpoff --corner tt --samples 0`) read offset_mv +1.83 against -0.64 on the schematic, and its measure tfall found nothing; a DC sweep of the same netlist put the trip at -0.69 mV, as on the schematic.
- Cause: CMP's trunk lay beside VRP's in the channel under the pairs, so CMP's edge pushed (VRP - VRN) 2.8 mV off the 440-ohm sources at the very moment the deck reads the trip point, and the second run then stepped about that false trip and never crossed back.
- Fix: the pairs' gates rise into a channel of their own above the pair row, which holds only them, the tails and VDD; the channel under the pairs keeps the fast nets lowest, each beside a quiet trunk.
- Shown by: cmpoff at tt on the merged extraction reads offset_mv -0.61 and decides both ways (tdec_rise_ns 40.28, tdec_fall_ns 39.64); at the trip point (VRP - VRN) is within 3 uV of the source's ramp.
