# Two-finger lvt devices of 0.15 um shorted their own terminals

- Seen: the first Magic run of layout/trim_dac.tcl gave "Can't overlap those layers" and metal1 spacing errors over MCB, MB1, MB2 and MB3.
- Cause: at L = 0.15 um the kit's generator staggers the gate contacts of a 2-finger device top and bottom, so the script's gate bar, drawn over the span of all gate contacts, covered the whole device.
- Fix: these devices are drawn as single-finger halves (MCB as 2 x 7 um, MB1, MB2, MB3 as 2 x 5 um) with MB1 and MB2/MB3 between their partners; LVS merges the halves into the schematic's 2-finger devices.
- Shown by: Magic DRC clean and `signoff extract signoff/trim_dac.toml` matching 69 devices and 12 ports.
