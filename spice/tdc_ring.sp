* tdc_ring: four pseudo-differential stages with one twist, eight phases

.subckt tdc_ring VDD VSS RUN RST PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7

* stages: PHk and PHk+4 are one stage's outputs, the twist is at stage 0
xs0 VDD VSS RUN RST PH7 PH3 PH0 PH4 tdc_ring_stage
xs1 VDD VSS RUN RST PH0 PH4 PH1 PH5 tdc_ring_stage
xs2 VDD VSS RUN RST PH1 PH5 PH2 PH6 tdc_ring_stage
xs3 VDD VSS RUN RST PH2 PH6 PH3 PH7 tdc_ring_stage

* dummy counter inputs
* The counter hangs on PH0, so every other phase carries a copy of the flip-flop's clock input.
xd1 VDD VSS PH1 tdc_clk_load
xd2 VDD VSS PH2 tdc_clk_load
xd3 VDD VSS PH3 tdc_clk_load
xd4 VDD VSS PH4 tdc_clk_load
xd5 VDD VSS PH5 tdc_clk_load
xd6 VDD VSS PH6 tdc_clk_load
xd7 VDD VSS PH7 tdc_clk_load

* phase wiring to the samplers, counter and residue block
* Each fF here moves tau by about 9 ps at typical, so this estimate also sets tau near 156 ps.
cw0 PH0 VSS 2f
cw1 PH1 VSS 2f
cw2 PH2 VSS 2f
cw3 PH3 VSS 2f
cw4 PH4 VSS 2f
cw5 PH5 VSS 2f
cw6 PH6 VSS 2f
cw7 PH7 VSS 2f

.ends tdc_ring
