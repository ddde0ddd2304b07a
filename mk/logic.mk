# Trim search logic

IVERILOG ?= iverilog
VVP ?= vvp

# Image for d_cosim in the ngspice benches
build/trim_search.vvp: rtl/trim_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s trim_search -o $@ $<

build/trim_search_tb.vvp: rtl/trim_search.sv tb/trim_search_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s trim_search_tb -o $@ $^

.PHONY: logic-tb
logic-tb: build/trim_search_tb.vvp
	$(VVP) -n $<
