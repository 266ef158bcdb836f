# The layout script drew over its own previous output

- Seen: a rerun of layout/trim_dac.tcl reported nwell over the NMOS rows and devices that the script no longer places.
- Cause: `load trim_dac` read the previous build/layout/trim_dac.mag, and an empty Magic selection read back as a point, so NMOS devices added a stray nwell box to the row's well.
- Fix: the script deletes its own .mag and .gds before loading, and treats a point-sized layer box as no layer.
- Shown by: `make -B build/layout/trim_dac.gds` over the old output and a run in an empty folder write the same trim_dac.mag; drc passes in `signoff run signoff/trim_dac.toml`.
