# Model noise figure 0.8 dB under the transistors

- Seen: the first noise factor of pelwideband/model.py gave NF at 3 GHz of 1.29 dB at tt and 1.42 dB at ss_hot (code 11, extracted leaves) against 2.06 and 3.01 dB from the transistors' .noise at the same code, while its S21 was within 0.03 dB.
- Cause: read from the transistors' noise contributions at 3 GHz (.noise with one summary point, per-device columns) against the model's terms. The closed-form Gm of the gate loop, gm / (j w Cgs D), took Cgs alone: with Cgd's Miller share and the gate wiring the chain's own Gm is half of it, so M1's and RL's noise were referred through twice the gain. RL's noise was taken as 4kT/RL at D1, but RL sits in series with LPK (75 ohm at 3 GHz), so its Norton current at D1 is 4kT Re(Z)/|Z|^2 with Z = RL + Z_LPK, about half. The channel-noise factor was set to 1, where the kit's model gives 1.5 to 1.9 for M1 and M2 at their bias, and the parts were held at 290 K instead of the die's temperature.
- Fix: each noise current is referred to the source through the exact node transimpedance of the stage-1 network and the chain's gain to that node (model.transimpedance, model.noise_factor); gamma is fitted from a .noise of each stage in benches/model_grid.sp; the terms scale with T/T0.
- Shown fixed: the model bench prints nf_3g_model_db within 0.14 dB of nf_3g_db at the four corners; the gate noise, RB1, the cascode device and LD's loss are left out.
