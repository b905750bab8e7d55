Time amplifier with the first Vernier stages: four conversions at residues r0 to r3
.include $ROOT/spice/tdc_ta.sp
.include $ROOT/benches/timing_options.sp

vdd vdd 0 {vdd}

* edges through source resistance and kit buffers, as in ta_gain
* ARM is high from the operating point, so the comparators have settled before the first slot.
* Slot j starts at 10 ns + 8 ns*j with 1.5 ns of FRST; ST1 rises 2.5 ns into the slot and SP1
* one residue later.
vfrst frst_src 0 pulse({vdd} 0 11.5n 50p 50p 6.4n 8n)
varm arm_src 0 {vdd}
vst1 st1_src 0 pulse(0 {vdd} 12.5n 50p 50p 3.25n 8n)
vsp1 sp1_src 0 pwl(0 0
+ {12.5n + r0} 0 {12.55n + r0} {vdd} 15.8n {vdd} 15.85n 0
+ {20.5n + r1} 0 {20.55n + r1} {vdd} 23.8n {vdd} 23.85n 0
+ {28.5n + r2} 0 {28.55n + r2} {vdd} 31.8n {vdd} 31.85n 0
+ {36.5n + r3} 0 {36.55n + r3} {vdd} 39.8n {vdd} 39.85n 0)

rfrst frst_src frst_r 200
rarm arm_src arm_r 200
rst1 st1_src st1_r 200
rsp1 sp1_src sp1_r 200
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

.save v(st1) v(sp1) v(st2) v(sp2)
.tran 1p 42n 0 50p

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata amplifier.txt v(st1) v(sp1) v(st2) v(sp2)
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
