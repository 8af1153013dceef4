# Icarus image of the MASH for ngspice d_cosim
RTL_BUILD := build/rtl
IVERILOG ?= iverilog

.PHONY: rtl
rtl: $(RTL_BUILD)/mash11.vvp

$(RTL_BUILD)/mash11.vvp: rtl/mash11.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s mash11 -o $@ $<
