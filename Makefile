# onarampstretch

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/onarampstretch.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,ss_cold,ss_hot,ff_hot
MC_SAMPLES := 8
JOBS ?= $(shell nproc)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl layout lean plots core logic typ corners mc tester settling tables test pytest signoff results readme pins clean

all: rtl layout lean

rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: rtl/ctrl_cosim.sv rtl/ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/ctrl_tb.vvp: rtl/ctrl.sv tests/logic/ctrl_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

layout: build/layout/core.gds build/layout/gate.gds build/layout/rstmux.gds build/layout/comp.gds build/layout/tac.gds build/layout/tac.lef

build/layout/steer.gds: layout/steer.py layout/geometry.py analog/steer.spice
	$(PYTHON) layout/steer.py

build/layout/gate.gds: layout/gate.py layout/geometry.py analog/gate.spice
	$(PYTHON) layout/gate.py

build/layout/core.gds: layout/core.py layout/geometry.py build/layout/steer.gds
	$(PYTHON) layout/core.py

build/layout/rstmux.gds: layout/rstmux.py layout/geometry.py analog/rstmux.spice
	$(PYTHON) layout/rstmux.py

build/layout/comp.gds: layout/comp.py layout/geometry.py analog/comp.spice
	$(PYTHON) layout/comp.py

# the macro from the four drawn blocks, and its LEF abstract through Magic
build/layout/tac.gds: layout/tac.py layout/geometry.py build/layout/core.gds build/layout/gate.gds \
	  build/layout/rstmux.gds build/layout/comp.gds
	$(PYTHON) layout/tac.py

build/layout/tac.lef: build/layout/tac.gds layout/lef.tcl
	cd build/layout && CELL=tac magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lef.tcl > tac.lef.log && test -s tac.lef

# The configurations simulate these lean netlists of the drawn cells. Magic's own extraction
# comes from layout/magic.toml, which names no extracted netlist: where that key is set,
# signoff extract copies the project's netlist in place of Magic's.
lean: build/lean/core.spice build/lean/gate.spice build/lean/rstmux.spice build/lean/comp.spice build/lean/tac.spice

build/magic/%.spice: build/layout/%.gds layout/magic.toml $(wildcard analog/*.spice)
	$(SIGNOFF) extract layout/magic.toml $* --to build/magic

build/lean/%.spice: build/magic/%.spice onarampstretch/lean_netlist.py
	$(PYTHON) -m onarampstretch.lean_netlist $< $@

.SECONDARY: build/magic/core.spice build/magic/gate.spice build/magic/rstmux.spice build/magic/comp.spice build/magic/tac.spice

# needs KLayout's Python module
# RUN names the signoff out folder that the datasheet's curves come from
RUN ?= build/signoff/onarampstretch

# layouts need KLayout's Python module, curves need matplotlib
plots: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/core.gds doc/plots/core_layout.png --width 800
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/gate.gds doc/plots/gate_layout.png --width 800
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/tac.gds doc/plots/tac_layout.png --width 800
	$(PYTHON) -m onarampstretch.datasheet_plots $(RUN) --out doc/plots
	$(PYTHON) -m onarampstretch.model --corner ss --params $(RUN)/spec/model/ss_cold/model_params.json \
	  --params $(RUN)/spec/model/ss_hot/model_params.json --plot doc/plots/model_inl_dnl.png

# the drawn core: DRC, LVS and its own row, then the benches that hold it at every corner
core: rtl lean
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) sim $(CONFIG) mirror charge noise latency channel --corner $(CORNERS) -j $(JOBS) --out build/sim/core

logic: build/rtl/ctrl_tb.vvp
	vvp -n $<

# the controller through the stock OpenROAD flow, then its timing at the slow and fast corners and its power
.PHONY: flow
flow:
	bash flow/run.sh

benches/power_photons.inc: onarampstretch/photons.py
	$(PYTHON) -m onarampstretch.photons > $@

typ: rtl lean
	$(SIGNOFF) sim $(CONFIG) channel --corner tt -j 1 --out build/sim/typ

# one ngspice thread a run, the runs side by side
corners: rtl lean
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNERS) -j $(JOBS) --out build/sim/corners

# fixed seeds 1 to 8; each sample's figures come from its own run log
mc: rtl lean
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples $(MC_SAMPLES) -j $(JOBS) --out build/sim/mc
	for run in build/sim/mc/spec/channel/tt_sample_*; do \
	  figures=$$(SIGNOFF_DIR=$$run $(PYTHON) -m onarampstretch.channel_post) || exit 1; \
	  echo "$${run##*/}:" $$(echo "$$figures" | grep -E '^(code_[1-5]|code_step_ps|cal_error_lsb) '); \
	done

# test mode at tt: two calibration decks and four code-density decks (batches 0 to 5 of
# benches/tester.sp) side by side, then gain, offset, TDO, ATEST and the model's code density
MODEL_PARAMS ?= build/model/tt/spec/model/tt/model_params.json

# the model bench at tt, when no parameter file is given; rerun when a lean netlist changes
build/model/tt/spec/model/tt/model_params.json: build/lean/core.spice build/lean/gate.spice build/lean/rstmux.spice build/lean/comp.spice build/lean/tac.spice | rtl
	$(PYTHON) -m onarampstretch.model --corner tt --events 100000 --out build/model --no-plot

tester: rtl lean $(MODEL_PARAMS)
	$(SIGNOFF) sim tester/tester.toml tester --corner tt --at batch=0,1,2,3,4,5 -j $(JOBS) --out build/sim/tester_tt
	$(PYTHON) -m onarampstretch.tester build/sim/tester_tt --model-params $(MODEL_PARAMS)

# bias settling outside CI: the charge and rundown currents after a 10 ns power-up ramp and
# after each TEST edge at every corner, then after a 1 us ramp and with TEST high at tt
settling: rtl lean
	$(SIGNOFF) sim settling/settling.toml powerup test_edge --corner $(CORNERS) -j $(JOBS) --out build/sim/settling
	$(SIGNOFF) sim settling/settling.toml powerup --corner tt --at ramp=1u --out build/sim/settling_ramp
	$(SIGNOFF) sim settling/settling.toml powerup --corner tt --at test_mode=1 --out build/sim/settling_test_mode

tables:
	$(PYTHON) -m onarampstretch.device_tables

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration at once, each printing when it ends: the block and macro configurations
# finish within minutes beside the models configuration, whose benches set CI's wall time
signoff: rtl layout lean
	$(MAKE) --no-print-directory -O -j $(words $(CONFIGS)) $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff-%:
	$(SIGNOFF) run signoff/$*.toml

# the results table of the last `make signoff`, from signoff's spec/table.md, spec/values.csv
# and every configuration's report.json; `make readme RUN_NAME="CI run of abc1234, 2026-12-21"`
# writes it into the README and the datasheet
RUN_NAME ?= run in build/signoff
RESULTS = $(PYTHON) -m onarampstretch.results_table --config $(CONFIG) --folder build/signoff/onarampstretch \
	  $(foreach config,$(filter-out $(CONFIG),$(CONFIGS)),--verdict build/signoff/$(basename $(notdir $(config)))) \
	  --codes --run "$(RUN_NAME)"

results:
	$(RESULTS) > build/results.md
	cat build/results.md

# the macro's pin table in the datasheet, from its LEF
pins: build/layout/tac.lef
	$(PYTHON) -m onarampstretch.pin_table $< --write doc/datasheet.md

readme:
	$(RESULTS) --write README.md --write doc/datasheet.md

test: rtl layout pytest signoff results

clean:
	rm -rf build
