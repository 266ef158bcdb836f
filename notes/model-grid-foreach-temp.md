# Model grid deck: `option temp` refused its loop variable

- Seen: benches/model_grid.sp, first run: every `option temp=$temp` inside `foreach temp -40 0 50 105` failed with "bad type given for option temp", so the points would have run at the header's temperature.
- Cause: `temp` is also the name of ngspice's own option; inside .control the loop variable of that name did not reach the option's value.
- Fix: the loop variable is `tc`, and pelwideband.modelbench checks the temperature, supply and code that the deck prints at each point against its own grid, so a point run at the wrong condition fails the bench rather than enter the fit.
- Shown fixed: the model bench at tt prints the same S21 error (0.022 dB) as the earlier Python-written deck, and tests/test_model.py feeds the grid reader a point out of place, which fails.
