CONFIG := signoff/gamil.toml
CORNER ?= tt_25C_1v80
PYTHON ?= /usr/bin/python3
# a Python with KLayout's module, for the layout plot
PYTHON_EXE ?= python3
BENCHES := startup powerdown supply buffer inject iq_phase system system_noref trim trim_major lock_range weak_lock lock_time model logic logic_reset
CROSSINGS := ff_85C_1v62 ff_85C_1v80_rchigh ss_n40C_1v80_rclow ss_n40C_1v62_rctyp
CROSSING_BENCHES := startup buffer trim system
JOBS ?= 4

FLOW_OUT ?= /tmp/gamil_flow

.PHONY: all build check lock signoff plots layout crossings mismatch100 flow $(BENCHES) clean

all: build

build: build/rtl/gamil_selftest build/layout/gamil_core.gds

# RTL for the co-simulated benches

build/rtl/gamil_selftest: rtl/gamil_selftest.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Drawn core, from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/layout/gamil_core.gds: layout/gamil_core.tcl circuits/gamil_core.spice
	rm -rf build/layout
	mkdir -p build/layout
	GAMIL_ROOT=$(CURDIR) GAMIL_LAYOUT=$(CURDIR)/build/layout magic -dnull -noconsole -rcfile $(MAGICRC) \
		layout/gamil_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@

layout: build/layout/gamil_core.gds

# Stock OpenROAD flow for the self-test logic, run outside the tree
flow:
	flow/run.sh $(FLOW_OUT)

check:
	$(PYTHON) -m pytest -q tests

lock: build
	signoff sim $(CONFIG) system --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Outside CI: each block's shortest bench at the crossings of the specification's ranges, and the
# I/Q row over 100 mismatch samples. Their logs land in build/ and their results in the design notes.
crossings: build
	mkdir -p build/crossings
	printf '%s\n' $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(bench):$(corner))) | \
	xargs -P $(JOBS) -I{} sh -c 'bench=$${1%%:*}; corner=$${1#*:}; \
	signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
		> build/crossings/$$bench.$$corner.log 2>&1; \
	echo "$$bench $$corner exit $$?"; tail -n 3 build/crossings/$$bench.$$corner.log' _ {}

mismatch100: build
	signoff sim $(CONFIG) iq_phase --corner tt_25C_1v80 --samples 100

clean:
	rm -rf build

# Datasheet plots from a signoff run folder and a model parameter file, each named as the plots name it:
#   make plots RUN=work/full SOURCE="CI run of 1698028, extracted core" \
#     MODEL_PARAMETERS=work/gamil_lo.params MODEL_SOURCE="model, model bench parameters at tt_25C_1v80"
# The PNG files are committed beside their generator.
plots:
	@test -n "$(RUN)" -a -n "$(SOURCE)" -a -n "$(MODEL_PARAMETERS)" -a -n "$(MODEL_SOURCE)" || \
		{ echo "plots needs RUN, SOURCE, MODEL_PARAMETERS and MODEL_SOURCE"; exit 1; }
	mkdir -p build/model
	$(PYTHON) model/lock_range.py $(MODEL_PARAMETERS) --out build/model/lock_range.csv
	$(PYTHON) doc/plots.py $(RUN) build/model/lock_range.csv --source "$(SOURCE)" --model-source "$(MODEL_SOURCE)"
	$(PYTHON_EXE) layout/render.py build/layout/gamil_core.gds doc/plots/layout.png \
		$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
