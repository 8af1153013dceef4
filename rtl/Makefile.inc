# Icarus images of the MASH for ngspice d_cosim and of the whole control logic
RTL_BUILD := build/rtl
IVERILOG ?= iverilog
LOGIC_SOURCES := rtl/div_counter.sv rtl/regs.sv rtl/spread.sv rtl/band_search.sv rtl/lock_detect.sv \
                 rtl/sequencer.sv rtl/mash11.sv rtl/gerspan_logic.sv

.PHONY: rtl logic
rtl: $(RTL_BUILD)/mash11.vvp $(RTL_BUILD)/gerspan_logic.vvp

$(RTL_BUILD)/mash11.vvp: rtl/mash11.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s mash11 -o $@ $<

$(RTL_BUILD)/gerspan_logic.vvp: $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s gerspan_logic -o $@ $(LOGIC_SOURCES)

# the cocotb bench around the model and the reset test, as signoff runs them
logic:
	signoff sim $(CONFIG) logic --corner tt
