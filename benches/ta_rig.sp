* amplifier rig: buffered edges, bias, amplifier and Vernier load

Rfrst frst_src frst_r 200
Rarm arm_src arm_r 200
Rst1 st1_src st1_r 200
Rsp1 sp1_src sp1_r 200
xbf1 frst_r 0 0 vdd vdd frst_b sky130_fd_sc_hd__buf_2
xbf2 frst_b 0 0 vdd vdd frst sky130_fd_sc_hd__buf_4
xba1 arm_r 0 0 vdd vdd arm_b sky130_fd_sc_hd__buf_2
xba2 arm_b 0 0 vdd vdd arm sky130_fd_sc_hd__buf_4
* ST1 and SP1 as the residue block drives them: a kit buffer gives the wired-OR node's edge, then
* the block's two output inverters (RA, RB for ST1; OA, OB for SP1: 0.42/0.84 um, then
* 1.26/2.52 um) with their wires of 1 fF and 4 fF
xbs1 st1_r 0 0 vdd vdd st1_b sky130_fd_sc_hd__buf_2
xnra st1_m st1_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpra st1_m st1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrb st1 st1_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xprb st1 st1_m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
cst1m st1_m 0 1f
cst1 st1 0 4f
xbp1 sp1_r 0 0 vdd vdd sp1_b sky130_fd_sc_hd__buf_2
xnoa sp1_m sp1_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoa sp1_m sp1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnob sp1 sp1_m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpob sp1 sp1_m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
csp1m sp1_m 0 1f
csp1 sp1 0 4f
* SP1 also drives the freeze latch's set NAND in the residue block: one minimum input
xnfz fz_load sp1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfz fz_load sp1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xbias vdd 0 vbp vbpc vbn vped tdc_bias
xta vdd 0 frst arm vbp vbpc vbn vped st1 sp1 st2 sp2 tdc_ta

* first two Vernier stages and the first arbiter as the load
xvs1 vdd 0 st2 sp2 slow1 fast1 slowb1 tdc_vernier_stage
xva1 vdd 0 fast1 slow1 slowb1 vt1 vtb1 tdc_arbiter
xvs2 vdd 0 slow1 fast1 slow2 fast2 slowb2 tdc_vernier_stage
