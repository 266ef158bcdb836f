# The sign-off's transients held CI past its 30 minutes

- Seen: the clean-clone CI run of 2cc7586 took 36 min on 8 cores and 241 CPU-minutes, with every leaf extracted; the cal deck alone ran 34 times at about 3.5 CPU-min each.
- Cause: ngspice solved the power-up and calibration transients (cal, whole, powerup) with its default Sparse 1.3 solver, which is slow on the whole IP's extracted netlist.
- Fix: those three decks select KLU (`.options method=gear klu`); no .noise deck does, since KLU breaks .noise.
- Shown by: cal at tt in 2 min 50 s of CPU against 3 min 20 s to 3 min 43 s, every figure of its post the same; whole at tt 14.3125 dB against 14.3136 dB; amp at tt the same code and S21.
