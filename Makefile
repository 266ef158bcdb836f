# ----------------------------------------------------------------------------
# Makefile  build, test and main job of pelwideband
# ----------------------------------------------------------------------------
IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
RTL      := rtl/sar_fsm.sv rtl/sar_fsm_cosim.sv
CONFIG   := signoff/pelwideband.toml

.PHONY: setup rtl test sim signoff clean

# setup: the Python packages of requirements.txt (about 1 min on a fresh machine)
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# rtl: the trim search compiled for d_cosim, build/sar_fsm.vvp (about 1 s)
rtl: $(BUILD)/sar_fsm.vvp

$(BUILD)/sar_fsm.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s sar_fsm_cosim -o $@ $(RTL)

$(BUILD):
	mkdir -p $@

# test: measurement and logic tests with pytest (about 2 min)
test: setup rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider

# sim: the whole-IP transient at tt, printing code and gain (about 2 min)
sim: setup rtl
	signoff sim $(CONFIG) whole --corner tt

# signoff: every check at every corner (about 30 min on 8 cores)
signoff: rtl
	signoff run $(CONFIG)

# clean: everything that the targets build
clean:
	rm -rf $(BUILD)
