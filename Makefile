# onarampstretch

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/onarampstretch.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: all rtl logic typ corners tables test pytest signoff clean

all: rtl

rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: rtl/ctrl_cosim.sv rtl/ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/ctrl_tb.vvp: rtl/ctrl.sv tests/logic/ctrl_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

logic: build/rtl/ctrl_tb.vvp
	vvp -n $<

benches/power_photons.inc: onarampstretch/photons.py
	$(PYTHON) -m onarampstretch.photons > $@

typ: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner tt -j 1 --out build/sim/typ

corners: rtl
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) channel --corner $$corner -j 1 --out build/sim/corner_$$corner || exit 1; \
	done

tables:
	$(PYTHON) -m onarampstretch.device_tables

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: rtl pytest signoff

clean:
	rm -rf build
