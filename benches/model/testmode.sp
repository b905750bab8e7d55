Coarse path in test mode: pair 1 at dither 0 and 3 and the same phase at dither 0
.include $ROOT/benches/model/coarse_rig.sp
.include $ROOT/benches/timing_options.sp

* Slots of slot seconds: pair 1 at dither 0, 3 and 0, then the same phase at dither 0. The
* first conversion after the operating point reads a pair residue about 7 ps short, so slot 0
* only warms the residue block up, as the window and earlier pairs do in the controller's test
* mode. Each slot starts with 3 ns of FRST, which the ST1 delay chain needs to drain; the
* selects move 0.5 ns into it and WIN rises at 3.5 ns. The counter enables the injection, as in
* the column: with the enable held high the STOP came two periods early and the pair offset read
* 17 ps higher. The same-phase conversion uses TM_SEL = 0, as the controller's does.

vfrst frst_in 0 pwl(0 {vdd} 3n {vdd} 3.05n 0
+ {slot} 0 {slot + 50p} {vdd} {slot + 3n} {vdd} {slot + 3.05n} 0
+ {2 * slot} 0 {2 * slot + 50p} {vdd} {2 * slot + 3n} {vdd} {2 * slot + 3.05n} 0
+ {3 * slot} 0 {3 * slot + 50p} {vdd} {3 * slot + 3n} {vdd} {3 * slot + 3.05n} 0)
vwin win_in 0 pwl(0 0 3.5n 0 3.55n {vdd} {slot - 0.3n} {vdd} {slot - 0.25n} 0
+ {slot + 3.5n} 0 {slot + 3.55n} {vdd} {2 * slot - 0.3n} {vdd} {2 * slot - 0.25n} 0
+ {2 * slot + 3.5n} 0 {2 * slot + 3.55n} {vdd} {3 * slot - 0.3n} {vdd} {3 * slot - 0.25n} 0
+ {3 * slot + 3.5n} 0 {3 * slot + 3.55n} {vdd} {4 * slot - 0.3n} {vdd} {4 * slot - 0.25n} 0)
vsame same_in 0 pwl(0 0 {3 * slot + 0.5n} 0 {3 * slot + 0.55n} {vdd})
vsel0 sel0_in 0 pwl(0 {vdd} {3 * slot + 0.5n} {vdd} {3 * slot + 0.55n} 0)
vdither0 dither0_in 0 pwl(0 0 {slot + 0.5n} 0 {slot + 0.55n} {vdd} {2 * slot + 0.5n} {vdd} {2 * slot + 0.55n} 0)
vdither1 dither1_in 0 pwl(0 0 {slot + 0.5n} 0 {slot + 0.55n} {vdd} {2 * slot + 0.5n} {vdd} {2 * slot + 0.55n} 0)
vsel1 sel1_in 0 0
vsel2 sel2_in 0 0
vtm tm_in 0 {vdd}
varm arm_in 0 {vdd}
vstart start_in 0 0
vstop stop_in 0 0

.save v(WIN) v(ST1) v(SP1) v(RUN) v(xres.stopq)
.save v(PH0) v(PH1) v(PH2) v(PH3) v(PH4) v(PH5) v(PH6) v(PH7)
.tran 1p {4 * slot} 0 50p

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(WIN) v(ST1) v(SP1) v(RUN) v(xres.stopq) v(PH0) v(PH1) v(PH2) v(PH3) v(PH4) v(PH5) v(PH6) v(PH7)
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
