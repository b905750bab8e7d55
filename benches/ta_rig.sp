* amplifier rig: buffered edges, bias, amplifier and Vernier load

Rfrst frst_src frst_r 200
Rarm arm_src arm_r 200
Rst1 st1_src st1_r 200
Rsp1 sp1_src sp1_r 200
xbf1 frst_r 0 0 vdd vdd frst_b sky130_fd_sc_hd__buf_2
xbf2 frst_b 0 0 vdd vdd frst sky130_fd_sc_hd__buf_4
xba1 arm_r 0 0 vdd vdd arm_b sky130_fd_sc_hd__buf_2
xba2 arm_b 0 0 vdd vdd arm sky130_fd_sc_hd__buf_4
xbs1 st1_r 0 0 vdd vdd st1_b sky130_fd_sc_hd__buf_2
xbs2 st1_b 0 0 vdd vdd st1 sky130_fd_sc_hd__buf_2
xbp1 sp1_r 0 0 vdd vdd sp1_b sky130_fd_sc_hd__buf_2
xbp2 sp1_b 0 0 vdd vdd sp1 sky130_fd_sc_hd__buf_2

xbias vdd 0 vbp vbpc vbn vped tdc_bias
xta vdd 0 frst arm vbp vbpc vbn vped st1 sp1 st2 sp2 tdc_ta

* first two Vernier stages and the first arbiter as the load
xvs1 vdd 0 st2 sp2 slow1 fast1 slowb1 tdc_vernier_stage
xva1 vdd 0 fast1 slow1 slowb1 vt1 vtb1 tdc_arbiter
xvs2 vdd 0 slow1 fast1 slow2 fast2 slowb2 tdc_vernier_stage
