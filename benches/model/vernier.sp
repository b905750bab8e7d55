Vernier line: one conversion at interval t_a, for the stage step and DONE
.include $ROOT/spice/tdc_vernier.sp
.include $ROOT/benches/timing_options.sp

vdd vdd 0 {vdd}

* Edges through kit buffers. A stage's step is about 8 ps shorter while SP2 is still behind ST2's
* edge, as it is in every stage before a code edge, than after SP2 has passed it, so the interval
* is long enough that a third of the stages or more see SP2 behind.
vst2 st2_in 0 pwl(0 0 2n 0 2.05n {vdd})
vsp2 sp2_in 0 pwl(0 0 {2n + t_a} 0 {2.05n + t_a} {vdd})
xbst2 st2_in 0 0 vdd vdd st2 sky130_fd_sc_hd__buf_2
xbsp2 sp2_in 0 0 vdd vdd sp2 sky130_fd_sc_hd__buf_2
xvern vdd 0 st2 sp2
+ vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23
+ done tdc_vernier

.save v(st2) v(sp2) v(done) v(xvern.s1) v(xvern.s2) v(xvern.s3) v(xvern.s4) v(xvern.s5) v(xvern.s6) v(xvern.s7) v(xvern.s8) v(xvern.s9) v(xvern.s10) v(xvern.s11) v(xvern.s12) v(xvern.s13) v(xvern.s14) v(xvern.s15) v(xvern.s16) v(xvern.s17) v(xvern.s18) v(xvern.s19) v(xvern.s20) v(xvern.s21) v(xvern.s22) v(xvern.s23) v(xvern.s24)
.save v(xvern.f1) v(xvern.f2) v(xvern.f3) v(xvern.f4) v(xvern.f5) v(xvern.f6) v(xvern.f7) v(xvern.f8) v(xvern.f9) v(xvern.f10) v(xvern.f11) v(xvern.f12) v(xvern.f13) v(xvern.f14) v(xvern.f15) v(xvern.f16) v(xvern.f17) v(xvern.f18) v(xvern.f19) v(xvern.f20) v(xvern.f21) v(xvern.f22) v(xvern.f23) v(xvern.f24)
.save v(vt0) v(vt1) v(vt2) v(vt3) v(vt4) v(vt5) v(vt6) v(vt7) v(vt8) v(vt9) v(vt10) v(vt11) v(vt12) v(vt13) v(vt14) v(vt15) v(vt16) v(vt17) v(vt18) v(vt19) v(vt20) v(vt21) v(vt22) v(vt23)
.tran 1p 12n 0 50p

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata vernier.txt v(st2) v(sp2) v(done) v(xvern.s1) v(xvern.s2) v(xvern.s3) v(xvern.s4) v(xvern.s5) v(xvern.s6) v(xvern.s7) v(xvern.s8) v(xvern.s9) v(xvern.s10) v(xvern.s11) v(xvern.s12) v(xvern.s13) v(xvern.s14) v(xvern.s15) v(xvern.s16) v(xvern.s17) v(xvern.s18) v(xvern.s19) v(xvern.s20) v(xvern.s21) v(xvern.s22) v(xvern.s23) v(xvern.s24) v(xvern.f1) v(xvern.f2) v(xvern.f3) v(xvern.f4) v(xvern.f5) v(xvern.f6) v(xvern.f7) v(xvern.f8) v(xvern.f9) v(xvern.f10) v(xvern.f11) v(xvern.f12) v(xvern.f13) v(xvern.f14) v(xvern.f15) v(xvern.f16) v(xvern.f17) v(xvern.f18) v(xvern.f19) v(xvern.f20) v(xvern.f21) v(xvern.f22) v(xvern.f23) v(xvern.f24) v(vt0) v(vt1) v(vt2) v(vt3) v(vt4) v(vt5) v(vt6) v(vt7) v(vt8) v(vt9) v(vt10) v(vt11) v(vt12) v(vt13) v(vt14) v(vt15) v(vt16) v(vt17) v(vt18) v(vt19) v(vt20) v(vt21) v(vt22) v(vt23)
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
