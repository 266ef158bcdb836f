# The resistor-unit bench stopped at the top's supply resistors

- Seen: the first `make units` failed in its combined tt run with "Too many parameters for subcircuit type sky130_fd_pr__res_generic_po".
- Cause: the deck gave every unit three terminals, while res_generic_po, which the top's supply dampers use, has no body terminal.
- Fix: the unit finder counts each model's terminals from the netlist (two or three, the same at every instance of a model) and the deck writes as many.
- Shown by: `make units` on the blocks and the finder's test case, a res_generic_po line in tests/cases/units_block.spice.
