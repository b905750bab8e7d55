# controller: Icarus builds, self-check and measurement-script tests

# The co-simulation build splits KQ in two 32-bit ports for ngspice's Icarus bridge.
build/rtl/tdc_ctrl.vvp: rtl/tdc_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -DCOSIM -o $@ $<

build/rtl/ctrl_tb.vvp: rtl/tdc_ctrl.sv tests/ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/ctrl_tb.log: build/rtl/ctrl_tb.vvp
	vvp -n $< > $@.part
	@grep -E '^(failures|reset_unknowns) = ' $@.part
	@grep -q '^failures = 0$$' $@.part && grep -q '^reset_unknowns = 0$$' $@.part
	@mv $@.part $@

