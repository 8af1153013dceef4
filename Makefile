# Gerspan build and run targets

PYTHON ?= python3
CONFIG := signoff/gerspan.toml
CORNER ?= tt

.PHONY: all rtl layout extracted layout-plot test loop loop-full model vco bias cp divider divider_short pump \
        prescaler prescaler-speed crossings flow signoff lock clean

all: rtl

-include rtl/Makefile.inc

# The prescaler's layout, drawn by its KLayout script from the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/prescaler.gds

build/gds/prescaler.gds: layout/prescaler.py
	klayout -zz -r layout/prescaler.py

# Magic's extraction through signoff, with each MOS's fingers joined into one instance with m, which the
# configurations name as the prescaler's extracted netlist
extracted: build/extracted/prescaler_merged.spice

build/extracted/prescaler_merged.spice: build/gds/prescaler.gds circuits/prescaler.sp gerspan/fingers.py
	signoff extract layout/extract.toml prescaler
	$(PYTHON) -m gerspan.fingers build/extracted/prescaler.spice $@

layout-plot: build/gds/prescaler.gds
	klayout -zz -r layout/plot_prescaler.py

test: rtl
	$(PYTHON) -m pytest -q tests

# Every bench that holds the prescaler simulates its extracted netlist, which a fresh clone has yet to build.
# signoff sim exits non-zero while any loop row is unmet or unbuilt, so the plot is drawn whenever the
# bench wrote its phase error, and the exit status is printed rather than stopping make.
LOOP_RUN := build/signoff/gerspan.sim.loop/spec/loop/$(CORNER)

loop: rtl extracted
	@status=0; signoff sim $(CONFIG) loop --corner $(CORNER) || status=$$?; \
	if [ ! -f $(LOOP_RUN)/phase_error.csv ]; then echo "loop bench wrote no phase error (signoff sim exit $$status)"; exit 1; fi; \
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN) doc/plots/lock_transient_$(CORNER).png || exit 1; \
	echo "wrote doc/plots/lock_transient_$(CORNER).png"; \
	if [ $$status -ne 0 ]; then echo "signoff sim exit $$status: each unmet row or bench failure is printed above"; fi

# The whole loop on transistors for 3 us, about four CPU hours at tt on a quiet machine. It runs outside
# signoff on every cell's schematic, the prescaler's included, so it needs no extraction.
loop-full: rtl
	$(PYTHON) benches/loop_full.py $(CORNER) build/loop_full
	$(PYTHON) benches/plot_lock.py build/loop_full/$(CORNER) doc/plots/lock_transient_full_$(CORNER).png full

# The model bench at one corner, then its lock from reset and its phase noise by source as plots
MODEL_RUN := build/signoff/gerspan.sim.model/spec/model/$(CORNER)

model: rtl extracted
	@status=0; signoff sim $(CONFIG) model --corner $(CORNER) || status=$$?; \
	$(PYTHON) benches/plot_lock_reset.py $(MODEL_RUN)/lock/lock doc/plots/lock_reset_$(CORNER).png \
	  "Lock from reset at $(CORNER): RTL around the model (make model)" || exit 1; \
	$(PYTHON) benches/plot_noise.py $(MODEL_RUN)/noise/phase_noise.csv "make model at $(CORNER)" \
	  doc/plots/phase_noise_$(CORNER).png || exit 1; \
	if [ $$status -ne 0 ]; then echo "signoff sim exit $$status: each unmet row or bench failure is printed above"; fi

# The vco bench at one corner, then its tuning table as a plot
VCO_RUN := build/signoff/gerspan.sim.vco/spec/vco/$(CORNER)

vco: extracted
	@status=0; signoff sim $(CONFIG) vco --corner $(CORNER) || status=$$?; \
	if [ ! -f $(VCO_RUN)/vco_table.csv ]; then echo "vco bench wrote no tuning table (signoff sim exit $$status)"; exit 1; fi; \
	$(PYTHON) benches/plot_vco.py $(VCO_RUN)/vco_table.csv $(CORNER) doc/plots/vco_tuning_$(CORNER).png \
	  "make vco, schematic with the prescaler extracted" || exit 1; \
	echo "wrote doc/plots/vco_tuning_$(CORNER).png"; \
	if [ $$status -ne 0 ]; then echo "signoff sim exit $$status: each unmet row or bench failure is printed above"; fi

divider divider_short pump: extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

bias cp:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The control logic through the kit's OpenROAD flow, then its timing at the slow and fast corners, each in a
# session of its own. Writes build/signoff/gerspan.sim.flow/.
flow:
	signoff sim $(CONFIG) flow --corner tt

# Each block's shortest bench at the four crossings of process, supply, temperature and passives, outside
# CI: about 50 CPU minutes, half an hour at two ngspice runs at a time. Writes build/crossings/table.md.
crossings: rtl extracted
	$(PYTHON) benches/crossings.py

# The drawn prescaler alone on its extracted layout; SCHEMATIC=1 simulates its schematic instead
prescaler: extracted
	signoff sim signoff/prescaler.toml prescaler --corner $(CORNER) $(if $(SCHEMATIC),--schematic)

# Highest input frequency that the prescaler alone divides cleanly, schematic and extracted, at every
# corner: about twenty CPU minutes a sweep, one ngspice run at a time. Writes build/prescaler_speed/.
prescaler-speed: extracted
	$(PYTHON) benches/prescaler_speed.py --netlist schematic
	$(PYTHON) benches/prescaler_speed.py --netlist extracted

signoff: rtl extracted
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
