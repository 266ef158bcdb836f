# The replica tail copy compresses the top codes at ss_hot

- Seen: after the bank fix, `signoff run signoff/trim_dac.toml` still reads 0.86 LSB of INL at ss_hot (limit 0.5 LSB); the tail diode's own current there is within 0.35 LSB of its line.
- Cause: stage1's MT (24 fingers of 4/0.5 um) held at VDS = 0.35 V needs VGS up to 0.98 V at code 31, ss 105 C, so it leaves saturation and its ratio to the diode MTD falls from 22.95 at code 0 to 21.60 at code 31.
- Fix: MTD is now three fingers of 4/0.5 um (W = 12, nf = 3) and MT = 24 x stays (stage1's MT is 72 fingers of 4 um, W = 288, as is the bench's copy), so MT carries a third of the current a finger and stays saturated at VDS = 0.35 V further up the codes; layout/trim_dac.tcl draws MTD with three fingers.
- Shown by: `signoff run signoff/trim_dac.toml` on the extracted netlist: INL 0.44 LSB at ss_hot (was 0.86), 0.20 at tt, 0.09 at ff_cold (schematic 0.44, 0.20, 0.13); DRC clean in KLayout and Magic, LVS matches 64 devices and 12 ports.
