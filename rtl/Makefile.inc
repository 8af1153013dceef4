# Icarus images of the MASH for ngspice d_cosim and of the whole control logic
RTL_BUILD := build/rtl
IVERILOG ?= iverilog
LOGIC_SOURCES := rtl/div_counter.sv rtl/regs.sv rtl/spread.sv rtl/band_search.sv rtl/lock_detect.sv \
                 rtl/sequencer.sv rtl/mash11.sv rtl/gerspan_logic.sv

.PHONY: rtl logic macro-view
rtl: $(RTL_BUILD)/mash11.vvp $(RTL_BUILD)/gerspan_logic.vvp

$(RTL_BUILD)/mash11.vvp: rtl/mash11.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s mash11 -o $@ $<

$(RTL_BUILD)/gerspan_logic.vvp: $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s gerspan_logic -o $@ $(LOGIC_SOURCES)

# The analog macro's Verilog view with the logic, in the logic bench's wrapper. A warning fails the target.
MACRO_VIEW_SOURCES := views/gerspan_analog.v benches/logic/macro_top.sv

macro-view: $(RTL_BUILD)/macro_top.vvp

$(RTL_BUILD)/macro_top.vvp: $(LOGIC_SOURCES) $(MACRO_VIEW_SOURCES)
	mkdir -p $(@D)
	@status=0; $(IVERILOG) -g2012 -Wall -s macro_top -o $@ $(LOGIC_SOURCES) $(MACRO_VIEW_SOURCES) \
	  > $(@D)/macro_top.log 2>&1 || status=$$?; cat $(@D)/macro_top.log; \
	if [ $$status -ne 0 ] || [ -s $(@D)/macro_top.log ]; then rm -f $@; exit 1; fi

# the cocotb bench around the model and the reset test, as signoff runs them
logic:
	signoff sim $(CONFIG) logic --corner tt
