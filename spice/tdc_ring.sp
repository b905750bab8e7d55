* tdc_ring: four pseudo-differential stages with one twist, eight phases

.subckt tdc_ring VDD VSS RUN RST PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7

* stages: PHk and PHk+4 are one stage's outputs, the twist is at stage 0
xs0 VDD VSS RUN RST PH7 PH3 PH0 PH4 tdc_ring_stage
xs1 VDD VSS RUN RST PH0 PH4 PH1 PH5 tdc_ring_stage
xs2 VDD VSS RUN RST PH1 PH5 PH2 PH6 tdc_ring_stage
xs3 VDD VSS RUN RST PH2 PH6 PH3 PH7 tdc_ring_stage

* dummy counter inputs
* The counter hangs on PH0, so every other phase carries a flip-flop held in reset as a load.
xd1 VDD VSS VDD PH1 dq1 dqb1 tdc_tff
xd2 VDD VSS VDD PH2 dq2 dqb2 tdc_tff
xd3 VDD VSS VDD PH3 dq3 dqb3 tdc_tff
xd4 VDD VSS VDD PH4 dq4 dqb4 tdc_tff
xd5 VDD VSS VDD PH5 dq5 dqb5 tdc_tff
xd6 VDD VSS VDD PH6 dq6 dqb6 tdc_tff
xd7 VDD VSS VDD PH7 dq7 dqb7 tdc_tff

.ends tdc_ring
