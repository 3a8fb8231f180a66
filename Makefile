CONFIG := signoff/gamil.toml
CORNER ?= tt_25C_1v80
PYTHON ?= /usr/bin/python3
BENCHES := startup powerdown supply buffer iq_phase system trim trim_major lock_range weak_lock lock_time

.PHONY: all build check lock signoff plots $(BENCHES) clean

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

clean:
	rm -rf build

# Datasheet plots from a signoff run folder: make plots RUN=work/full. The PNG files are committed beside their generator.
plots:
	$(PYTHON) doc/plots.py $(RUN)
