potter-tdc test mode: 400 ns window, then the 36 injected pair conversions
.param slot=15
.include $ROOT/benches/column_rig.sp

vdd VDD 0 {vdd}
vss VSS 0 0
vmode MODE 0 {vdd}
vstart start_src 0 0
vstop stop_src 0 0

.option bypass=1
.save v(DONE) v(WIN)
* test mode ends at 5.995 us with slot = 15 (boot, window step, 36 slots, exit)
.tran 20p 6.05u 0 2n

.control
run
rusage all
eprvcd $ctrl_vcd_codes > ctrl_codes.vcd
eprvcd $ctrl_vcd_tests > ctrl_tests.vcd
.endc
.end
