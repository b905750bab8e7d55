First Vernier code edge: thirteen conversions at intervals d0 to d12 on the first stages
.include $ROOT/benches/timing_options.sp

vdd vdd 0 {vdd}

* Stage 0 and its arbiter see the same loads as in the whole line: stages 1 to 3 and their
* arbiters follow it. Slot j starts at j*slot; both edges fall 1.8 ns into it. The first
* conversion after the operating point can read a 1 below the edge, so slot 0 only warms the
* arbiters up and is not read.
vst2 st2_in 0 pwl(0 0
+ {0*slot + 0.3n} 0 {0*slot + 0.35n} {vdd} {0*slot + 1.8n} {vdd} {0*slot + 1.85n} 0
+ {1*slot + 0.3n} 0 {1*slot + 0.35n} {vdd} {1*slot + 1.8n} {vdd} {1*slot + 1.85n} 0
+ {2*slot + 0.3n} 0 {2*slot + 0.35n} {vdd} {2*slot + 1.8n} {vdd} {2*slot + 1.85n} 0
+ {3*slot + 0.3n} 0 {3*slot + 0.35n} {vdd} {3*slot + 1.8n} {vdd} {3*slot + 1.85n} 0
+ {4*slot + 0.3n} 0 {4*slot + 0.35n} {vdd} {4*slot + 1.8n} {vdd} {4*slot + 1.85n} 0
+ {5*slot + 0.3n} 0 {5*slot + 0.35n} {vdd} {5*slot + 1.8n} {vdd} {5*slot + 1.85n} 0
+ {6*slot + 0.3n} 0 {6*slot + 0.35n} {vdd} {6*slot + 1.8n} {vdd} {6*slot + 1.85n} 0
+ {7*slot + 0.3n} 0 {7*slot + 0.35n} {vdd} {7*slot + 1.8n} {vdd} {7*slot + 1.85n} 0
+ {8*slot + 0.3n} 0 {8*slot + 0.35n} {vdd} {8*slot + 1.8n} {vdd} {8*slot + 1.85n} 0
+ {9*slot + 0.3n} 0 {9*slot + 0.35n} {vdd} {9*slot + 1.8n} {vdd} {9*slot + 1.85n} 0
+ {10*slot + 0.3n} 0 {10*slot + 0.35n} {vdd} {10*slot + 1.8n} {vdd} {10*slot + 1.85n} 0
+ {11*slot + 0.3n} 0 {11*slot + 0.35n} {vdd} {11*slot + 1.8n} {vdd} {11*slot + 1.85n} 0
+ {12*slot + 0.3n} 0 {12*slot + 0.35n} {vdd} {12*slot + 1.8n} {vdd} {12*slot + 1.85n} 0)
vsp2 sp2_in 0 pwl(0 0
+ {0*slot + 0.3n + d0} 0 {0*slot + 0.35n + d0} {vdd} {0*slot + 1.8n} {vdd} {0*slot + 1.85n} 0
+ {1*slot + 0.3n + d1} 0 {1*slot + 0.35n + d1} {vdd} {1*slot + 1.8n} {vdd} {1*slot + 1.85n} 0
+ {2*slot + 0.3n + d2} 0 {2*slot + 0.35n + d2} {vdd} {2*slot + 1.8n} {vdd} {2*slot + 1.85n} 0
+ {3*slot + 0.3n + d3} 0 {3*slot + 0.35n + d3} {vdd} {3*slot + 1.8n} {vdd} {3*slot + 1.85n} 0
+ {4*slot + 0.3n + d4} 0 {4*slot + 0.35n + d4} {vdd} {4*slot + 1.8n} {vdd} {4*slot + 1.85n} 0
+ {5*slot + 0.3n + d5} 0 {5*slot + 0.35n + d5} {vdd} {5*slot + 1.8n} {vdd} {5*slot + 1.85n} 0
+ {6*slot + 0.3n + d6} 0 {6*slot + 0.35n + d6} {vdd} {6*slot + 1.8n} {vdd} {6*slot + 1.85n} 0
+ {7*slot + 0.3n + d7} 0 {7*slot + 0.35n + d7} {vdd} {7*slot + 1.8n} {vdd} {7*slot + 1.85n} 0
+ {8*slot + 0.3n + d8} 0 {8*slot + 0.35n + d8} {vdd} {8*slot + 1.8n} {vdd} {8*slot + 1.85n} 0
+ {9*slot + 0.3n + d9} 0 {9*slot + 0.35n + d9} {vdd} {9*slot + 1.8n} {vdd} {9*slot + 1.85n} 0
+ {10*slot + 0.3n + d10} 0 {10*slot + 0.35n + d10} {vdd} {10*slot + 1.8n} {vdd} {10*slot + 1.85n} 0
+ {11*slot + 0.3n + d11} 0 {11*slot + 0.35n + d11} {vdd} {11*slot + 1.8n} {vdd} {11*slot + 1.85n} 0
+ {12*slot + 0.3n + d12} 0 {12*slot + 0.35n + d12} {vdd} {12*slot + 1.8n} {vdd} {12*slot + 1.85n} 0)
xbst2 st2_in 0 0 vdd vdd st2 sky130_fd_sc_hd__buf_2
xbsp2 sp2_in 0 0 vdd vdd sp2 sky130_fd_sc_hd__buf_2

xst0 vdd 0 st2 sp2 s1 f1 sb1 tdc_vernier_stage
xar0 vdd 0 f1 s1 sb2 vt0 vtb0 tdc_arbiter
xst1 vdd 0 s1 f1 s2 f2 sb2 tdc_vernier_stage
xar1 vdd 0 f2 s2 sb3 vt1 vtb1 tdc_arbiter
xst2 vdd 0 s2 f2 s3 f3 sb3 tdc_vernier_stage
xar2 vdd 0 f3 s3 sb4 vt2 vtb2 tdc_arbiter
xst3 vdd 0 s3 f3 s4 f4 sb4 tdc_vernier_stage

.save v(st2) v(sp2) v(vt0)
.tran 1p {13*slot} 0 50p

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata vernier_edge.txt v(st2) v(sp2) v(vt0)
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
