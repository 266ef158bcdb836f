# The swap quad starved at ss, -40 C, 1.62 V

- Seen: the cal bench at ss_cold found code 19 while its 32-code sweep put the best code at 7: through pass A the residual rose from -100 mV to -30 mV over 1 us, so every trial read the gain as low and pass A railed at 31.
- Cause: the quad's nfet_01v8 and pfet_01v8 switches had about 0.55 V and 1.0 V of gate drive at the 1.0 V taps, near both threshold voltages there, and had to charge the comparator's input gates (about 3 pF) after power-up.
- Fix: every switch is an lvt pair, nfet_01v8_lvt W=8 L=0.15 and pfet_01v8_lvt W=8 L=0.35.
- Shown by: a power-up transient at ss_cold, code 16: the residual is 28.8 mV at 2.0 us and 29.2 mV at 3.0 us (it was still rising by tens of mV); the cal bench at ss_cold in the sign-off run.
