# MB1 copied M1 at the wrong drain voltage

- Seen: at tt, code 12, the first trim_dac (MB1 as a diode lifted by an NMOS follower) held MB1's drain at 1.40 V while D1 sat at 1.26 V; M1 then ran at 4.6 mA instead of 48 x 124 uA = 5.9 mA.
- Cause: at L = 0.15 um the lvt device's output conductance is about 9 mS at 6 mA, so a 0.14 V VDS difference is a 23 % current error, and the follower's lift does not move with VDD or code as D1 does (design-review finding R4).
- Fix: MB1's drain X now sits under a cascode MCB whose gate is one VGS above Y, the foot of a res_high_po string of 48 x (RL + LPK loss), 18 units then and 13 since RL became 4 units, that carries the same current, so X follows D1 with VDD, code and corner.
- Shown by: the code sweeps at tt, ss_cold and ff_cold (I(M1) 5.3-6.9 mA over codes 8-16 at tt, no latch at any code) and the biasloop bench's ratio_err_pct.
