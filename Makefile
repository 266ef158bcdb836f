# ----------------------------------------------------------------------------
# Makefile  build, test and main job of pelwideband
# ----------------------------------------------------------------------------
IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
RTL      := rtl/sar_fsm.sv rtl/sar_fsm_cosim.sv
CONFIG   := signoff/pelwideband.toml

LAYOUTS  := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: setup rtl layout extracted test sim signoff units crossings spread mismatch sweeps vref touchstone plots clean

# setup: the Python packages of requirements.txt (about 1 min on a fresh machine)
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r "requirements.txt"

# rtl: the trim search compiled for d_cosim, build/sar_fsm.vvp (about 1 s)
rtl: $(BUILD)/sar_fsm.vvp

$(BUILD)/sar_fsm.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s sar_fsm_cosim -o "$@" $(RTL:%="%")

$(BUILD) $(BUILD)/layout:
	mkdir -p "$@"

# layout: the drawn leaves from their Magic scripts, build/layout/LEAF.mag and .gds (about 1 min)
layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl | $(BUILD)/layout
	cd "$(BUILD)/layout" && magic -dnull -noconsole -rcfile "$(MAGICRC)" "$(CURDIR)/$<" </dev/null >"$*.log" 2>&1 \
		|| { tail -20 "$*.log"; exit 1; }
	test -s "$@" || { tail -20 "$(BUILD)/layout/$*.log"; echo "$< wrote no $@"; exit 1; }

# extracted: each drawn leaf extracted by signoff (capacitance only), its parallel
# fingers merged into as many devices as its schematic has there, build/merged/LEAF.spice;
# prints the extracted capacitance between the nets of COUPLING_LEAF (about 1 min)
extracted: $(LAYOUTS:%=$(BUILD)/merged/%.spice)

COUPLING_stage1 := D1 S1
# a leaf whose configuration simulates its merged netlist extracts Magic's here
EXTRACT_comparator := -D netlist=

$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds blocks/%.spice pelwideband/merge.py
	signoff extract "signoff/$*.toml" $* $(EXTRACT_$*) >"$(BUILD)/layout/$*.extract.log" 2>&1 || { tail -20 "$(BUILD)/layout/$*.extract.log"; exit 1; }
	$(PYTHON) -m pelwideband.merge "$(BUILD)/extracted/$*.spice" "blocks/$*.spice" "$@" $(COUPLING_$*)

# test: measurement and logic tests with pytest (about 2 min)
test: setup rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider

# sim: the whole-IP transient at tt, printing code and gain (about 2 min)
sim: setup rtl extracted
	signoff sim "$(CONFIG)" whole --corner tt

# signoff: every check at every corner (about 30 min on 8 cores)
signoff: rtl extracted
	signoff run "$(CONFIG)"

# units: each resistor unit of blocks/*.spice, its value at tt and its swing at
# res/cap high and low under the kit's combined and ngspice model sets, outside
# CI, table in build/units/table.txt (about 30 s)
units: setup
	$(PYTHON) -m pelwideband.units

# crossings: each block's shortest bench at the crossings of the corners (the IP's
# also at tt, against which it prints the trimmed spread), outside CI, reports in
# build/crossings (about 15 min on 8 cores)
CROSSINGS := ss_hot_rlow,ff_cold_rhigh,ff_hot_lowv,sf,fs
crossings: rtl extracted
	signoff sim "studies/crossings_pelwideband.toml" startup cmpoff cal amp --corner tt,$(CROSSINGS) --samples 0 --out "$(BUILD)/crossings/pelwideband"
	$(PYTHON) -m pelwideband.spread crossings "$(BUILD)/crossings/pelwideband"
	signoff sim "studies/crossings_stage1.toml" dc --corner $(CROSSINGS) --out "$(BUILD)/crossings/stage1"
	signoff sim "studies/crossings_stage2.toml" stage2_rf --corner $(CROSSINGS) --out "$(BUILD)/crossings/stage2"
	signoff sim "studies/crossings_trim_dac.toml" dac_inl --corner $(CROSSINGS) --out "$(BUILD)/crossings/trim_dac"

# spread: the trimmed S21 at 3 GHz split into its path gains at the code where the
# loop settles (found between codes), at the sign-off corners and at res/cap hh and
# ll; prints the bias and res/cap sensitivities, outside CI (about 3 min on 8 cores)
SPREAD_CORNERS := tt,ss_hot,ss_cold,ff_cold,hh,ll
spread: rtl extracted
	signoff sim "studies/spread.toml" spread --corner $(SPREAD_CORNERS) --samples 0 --out "$(BUILD)/spread"
	$(PYTHON) -m pelwideband.spread summary "$(BUILD)/spread"

# mismatch: the trimmed S21 at 3 GHz over 10 mismatch samples at tt, outside CI,
# report in build/mismatch (about 10 min on 8 cores)
mismatch: rtl extracted
	signoff sim "studies/mismatch_amp.toml" amp --corner tt --samples 10 --out "$(BUILD)/mismatch"

# sweeps: the model's block runs at each process (tt, ss, ff, sf, fs), then
# calibration against supply and temperature on the model, outside CI:
# doc/sweeps.csv and doc/sweeps.rst, generated (about 5 min on 8 cores)
SWEEP_CORNERS := sweep_tt,sweep_ss,sweep_ff,sweep_sf,sweep_fs
sweeps: rtl extracted
	signoff sim "studies/sweeps.toml" model_fit --corner $(SWEEP_CORNERS) --samples 0 --out "$(BUILD)/sweeps"
	$(PYTHON) -m pelwideband.sweeps "$(BUILD)/sweeps" "doc/sweeps.csv" "doc/sweeps.rst"

# vref: the calibrated code and S21 at 3 GHz with VREF at 1.14, 1.20 and 1.26 V,
# at tt and ss_hot, outside CI, report in build/vref (about 4 min on 8 cores)
vref: setup rtl extracted
	signoff sim "studies/vref.toml" vref --corner tt,ss_hot --samples 0 --out "$(BUILD)/vref"

# touchstone: S-parameter views of the calibrated IP, on the die bench and in
# the package, at the four corners, build/touchstone/pelwideband_DUT_CORNER.s2p
# (never committed; about 6 min on 8 cores)
touchstone: setup rtl extracted
	signoff sim "$(CONFIG)" amp package --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out "$(BUILD)/touchstone/runs"
	$(PYTHON) -m pelwideband.views "$(BUILD)/touchstone/runs" "$(BUILD)/touchstone"

# plots: the datasheet's plots, doc/plot_*.png and doc/layout_core.png, from
# the sign-off run in build/signoff/pelwideband (make signoff), the model
# sweeps (make sweeps) and the drawn leaves (about 10 s); RUN names the run
RUN ?= signoff run of revision $(shell git rev-parse --short HEAD 2>/dev/null), extracted leaves
plots: layout
	$(PYTHON) "doc/plots.py" --only sparams,nf,p1db,layout --run "$(RUN)"
	$(PYTHON) "doc/plots.py" --only sweeps --sweeps "doc/sweeps.csv" --run "model sweeps (make sweeps), fitted on the extracted leaves"

# clean: everything that the targets build
clean:
	rm -rf "$(BUILD)"
