* tdc_counter: 5-bit ripple up-counter on CLK rising

.subckt tdc_counter VDD VSS RST CLK CNT0 CNT1 CNT2 CNT3 CNT4

* each bit toggles when the bit below falls
xb0 VDD VSS RST CLK CNT0 cb0 tdc_tff
xb1 VDD VSS RST cb0 CNT1 cb1 tdc_tff
xb2 VDD VSS RST cb1 CNT2 cb2 tdc_tff
xb3 VDD VSS RST cb2 CNT3 cb3 tdc_tff
xb4 VDD VSS RST cb3 CNT4 cb4 tdc_tff

.ends tdc_counter
