CONFIG := signoff/gamil.toml
CORNER ?= tt_25C_1v80
PYTHON ?= /usr/bin/python3
BENCHES := startup powerdown supply buffer iq_phase system system_noref trim trim_major lock_range weak_lock lock_time
CROSSINGS := ff_85C_1v62 ff_85C_1v80_rchigh ss_n40C_1v80_rclow ss_n40C_1v62_rctyp
CROSSING_BENCHES := startup buffer trim system
JOBS ?= 4

.PHONY: all build check lock signoff plots crossings mismatch100 $(BENCHES) clean

all: build

# RTL for the co-simulated benches
build: build/rtl/gamil_selftest

build/rtl/gamil_selftest: rtl/gamil_selftest.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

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
	signoff sim benches/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	echo "$$bench $$corner exit $$?"; tail -n 3 build/crossings/$$bench.$$corner.log' _ {}

mismatch100: build
	signoff sim $(CONFIG) iq_phase --corner tt_25C_1v80 --samples 100

clean:
	rm -rf build

# Datasheet plots from a signoff run folder: make plots RUN=work/full. The PNG files are committed beside their generator.
plots:
	$(PYTHON) doc/plots.py $(RUN)
