# controller: Icarus builds for the co-simulation, the self-checking bench (signoff logic) and the model's sweep

# The co-simulation build splits KQ in two 32-bit ports for ngspice's Icarus bridge.
build/rtl/tdc_ctrl.vvp: rtl/tdc_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -DCOSIM -o $@ $<

build/rtl/ctrl_tb.vvp: rtl/tdc_ctrl.sv model/tdc_column.sv tests/ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/model/sweep_tb.vvp: rtl/tdc_ctrl.sv model/tdc_column.sv model/sweep_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^
