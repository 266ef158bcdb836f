# d_cosim ran with no ports

- Seen: the first fsm_loop run (target 12.4) logged only "Warning: mismatched XSPICE/co-simulator input counts: 10/0" and exited 0; a probe deck with capitals in the sim_args path did the same, with every code line at 0 and no DONE.
- Cause: the included harness still held `$ROOT` in sim_args, so Icarus found no image; ngspice also folds sim_args to lower case, so a path with capitals is never found.
- Fix: tests/test_fsm.py reads the project's includes in, points `$ROOT` at a lower-case link `root` in the run folder, and fails on that warning or on "Unable to open input file".
- Shown fixed: `python3 -m pytest tests/test_fsm.py` passes 12 of 12 (codes 3, 12, 28 and 12 with offset, DONE 25.5 cycles after reset release), and the code12 case passes from a copy of the checkout under /tmp/fsm/UpperRoot.
