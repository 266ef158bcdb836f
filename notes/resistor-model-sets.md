# The kit's two model sets disagree on a short res_high_po unit

- Seen: the design review read a drawn 2.85 x 1.5 um unit as 359.6 ohm with +-24.9 % at the res corners, against 309.6 ohm and +-12.5 % for the generic res_high_po that the schematics wrote. Under the models that signoff loads (libs.tech/combined), the two read the same, 314.1 ohm, +13.4 % / -13.9 % (make units).
- Cause: libs.tech/ngspice has width models of its own (res_high_po_2p85 and so on) with a contact term that carries its own corner and voltage law; libs.tech/combined writes the width model as the generic device at that width. A user who simulates the IP with libs.tech/ngspice would see every short drawn unit 16 % off and swinging twice as far.
- Fix: every schematic writes the width model that its layout extracts to, at a generator width, in units long enough that the body sets the swing (RL, RS, RD, the Y string and RB in res_high_po_2p85 l=7, the divider in res_high_po_5p73 l=5): +13.7 % / -14.5 % under libs.tech/combined and +-14.4 % under libs.tech/ngspice for RL's unit.
- Shown by: make units (the table of every unit under both model sets); the sign-off run simulates the width models in schematics and extracted leaves alike.
