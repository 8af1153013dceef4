# Gerspan build and run targets

PYTHON ?= python3
CONFIG := signoff/gerspan.toml
CORNER ?= tt

.PHONY: all rtl test loop vco bias divider signoff lock clean

all: rtl

-include rtl/Makefile.inc

test: rtl
	$(PYTHON) -m pytest -q tests

loop: rtl
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py build/signoff/gerspan.sim.loop/spec/loop/$(CORNER) doc/plots/lock_transient_$(CORNER).png

vco bias divider:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
