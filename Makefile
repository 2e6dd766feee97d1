# ------------------------------------------------------------------------------
# Makefile  build, tests and benches of the LUNEX channel
# ------------------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG      := signoff/lunex.toml
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP         := build/rtl/lunex_calib.vvp
JOBS        := $(shell nproc)
VENV        := build/venv

# measurement scripts, the plots and the benches' post steps use the venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all rtl venv test pytest signoff channel crossings clean

all: rtl

# calibration logic for d_cosim
rtl: $(VVP)

$(VVP): rtl/lunex_calib.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# python packages of the measurements
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# the test command
test: rtl venv pytest signoff

pytest: venv
	python3 -m pytest -q tests

# every configuration in signoff/, then the open items
signoff: rtl venv layout
	mkdir -p build
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; \
	echo "---- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# drawn CSA core, the GDS that signoff checks and extracts
.PHONY: layout
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/csa.py -rd out=build/layout/csa_core.gds

# whole-channel bench at typical, with its plot
# signoff sim exits non-zero while a row of the bench is missed, so the plot is
# drawn first and that status is passed on after it
channel: rtl venv layout
	status=0; \
	signoff sim $(CONFIG) channel --corner tt || status=$$?; \
	python3 -m measure.plot_channel build/signoff/lunex.sim.channel/spec/channel/tt/channel.raw doc/channel_tt.png || exit 1; \
	exit $$status

# block benches at the crossing corners and the leakage run, outside CI;
# a missed row is printed and the target fails after the last bench
CROSSINGS := ss_cold,ss_cold_bcs,ff_hot_low,ff_hot_wcs

crossings: rtl venv layout
	mkdir -p build
	status=0; \
	for bench in startup csa_tb csa_startup shaper_tb discriminator_tb peak_detector_tb recovery vcmb_kick; do \
	  signoff sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) --schematic -j 2 || status=1; \
	done; \
	signoff sim sweeps/crossings.toml leakage --corner tt --schematic --at ileak=10p,100p,250p,1n -j 2 || status=1; \
	exit $$status

clean:
	rm -rf build
