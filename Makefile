# ------------------------------------------------------------------------------
# Makefile  build, tests and benches of the LUNEX channel
# ------------------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG      := signoff/lunex.toml
VVP         := build/rtl/lunex_calib.vvp
JOBS        := $(shell nproc)

.PHONY: all rtl test pytest signoff channel crossings clean

all: rtl

# calibration logic for d_cosim
rtl: $(VVP)

$(VVP): rtl/lunex_calib.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the test command
test: rtl pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log
	@echo "---- signoff/pending"
	@cat signoff/pending

# whole-channel bench at typical, with its plot
channel: rtl
	signoff sim $(CONFIG) channel --corner tt
	python3 -m measure.plot_channel build/signoff/lunex.sim.channel/spec/channel/tt/channel.raw doc/channel_tt.png

# block benches at the crossing corners and the leakage run, outside CI;
# a missed row is printed and the target fails after the last bench
CROSSINGS := ss_cold,ss_cold_bcs,ff_hot_low,ff_hot_wcs

crossings: rtl
	mkdir -p build
	status=0; \
	for bench in startup csa_tb shaper_tb discriminator_tb peak_detector_tb recovery; do \
	  signoff sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) -j 2 || status=1; \
	done; \
	signoff sim sweeps/crossings.toml leakage --corner tt --at ileak=10p,100p,250p,1n -j 2 || status=1; \
	exit $$status

clean:
	rm -rf build
