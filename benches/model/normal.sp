Coarse path in normal mode: a warm-up conversion, then START at t_start and STOP at t_stop
.include $ROOT/benches/model/coarse_rig.sp
.include $ROOT/benches/timing_options.sp

* The first conversion after the operating point reads residues some ps off, so a short one at
* 2 ns warms the residue block up when warm is 1. FRST then holds for 3 ns, which the ST1 delay
* chain needs to drain, and ends 1 ns before START.
vfrst frst_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 {t_start - 4n} 0 {t_start - 3.95n} {vdd} {t_start - 1n} {vdd}
+ {t_start - 0.95n} 0)
varm arm_in 0 {vdd}
vtm tm_in 0 0
vsel0 sel0_in 0 0
vsel1 sel1_in 0 0
vsel2 sel2_in 0 0
vsame same_in 0 0
vdither0 dither0_in 0 0
vdither1 dither1_in 0 0
vwin win_in 0 0
vstart start_in 0 pwl(0 0 2n 0 2.05n {warm * vdd} 3n {warm * vdd} 3.05n 0 {t_start} 0 {t_start + 50p} {vdd})
vstop stop_in 0 pwl(0 0 3.5n 0 3.55n {warm * vdd} 4.5n {warm * vdd} 4.55n 0 {t_stop} 0 {t_stop + 50p} {vdd})

.save v(START) v(STOP) v(STOPS) v(ST1) v(SP1) v(RUN)
.save v(PH0) v(PH1) v(PH2) v(PH3) v(PH4) v(PH5) v(PH6) v(PH7)
.save v(SMP0) v(SMP1) v(SMP2) v(SMP3) v(SMP4) v(SMP5) v(SMP6) v(SMP7)
.tran 1p {t_end} 0 50p

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata normal.txt v(START) v(STOP) v(STOPS) v(ST1) v(SP1) v(RUN) v(PH0) v(PH1) v(PH2) v(PH3) v(PH4) v(PH5) v(PH6) v(PH7) v(SMP0) v(SMP1) v(SMP2) v(SMP3) v(SMP4) v(SMP5) v(SMP6) v(SMP7)
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
