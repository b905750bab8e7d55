potter-tdc span: five intervals across 40 ns after test mode, and an early STOP
.param slot=18
.include $ROOT/benches/column_rig.sp

vdd VDD 0 {vdd}
vss VSS 0 0
vmode MODE 0 {vdd}

* With slot = 18, normal slots follow test mode from 7.075 us, ARM rising 7.085 us + k*180 ns.
* START comes 30 ns after ARM. Slots 0 to 4 convert 0.3, 10.3, 20.1, 29.9 and 39.7 ns; slot 5 has a
* dark count 20 ns before START and the return 10 ns after it; slot 6 has only the dark count.
vstart start_src 0 pwl(
+ 0 0 7115.0000n 0 7115.0500n {vdd} 7123.0000n {vdd} 7123.0500n 0 7295.0000n 0 7295.0500n {vdd}
+ 7303.0000n {vdd} 7303.0500n 0 7475.0000n 0 7475.0500n {vdd} 7483.0000n {vdd} 7483.0500n 0
+ 7655.0000n 0 7655.0500n {vdd} 7663.0000n {vdd} 7663.0500n 0 7835.0000n 0 7835.0500n {vdd}
+ 7843.0000n {vdd} 7843.0500n 0 8015.0000n 0 8015.0500n {vdd} 8023.0000n {vdd} 8023.0500n 0
+ 8195.0000n 0 8195.0500n {vdd} 8203.0000n {vdd} 8203.0500n 0 )
vstop stop_src 0 pwl(
+ 0 0 7115.3000n 0 7115.3500n {vdd} 7119.3000n {vdd} 7119.3500n 0 7305.3000n 0 7305.3500n {vdd}
+ 7309.3000n {vdd} 7309.3500n 0 7495.1000n 0 7495.1500n {vdd} 7499.1000n {vdd} 7499.1500n 0
+ 7684.9000n 0 7684.9500n {vdd} 7688.9000n {vdd} 7688.9500n 0 7874.7000n 0 7874.7500n {vdd}
+ 7878.7000n {vdd} 7878.7500n 0 7995.0000n 0 7995.0500n {vdd} 7999.0000n {vdd} 7999.0500n 0
+ 8025.0000n 0 8025.0500n {vdd} 8029.0000n {vdd} 8029.0500n 0 8175.0000n 0 8175.0500n {vdd}
+ 8179.0000n {vdd} 8179.0500n 0 )

.option bypass=1
.save v(DONE) v(START) v(STOP)
.tran 20p 8.345u 0 2n

.control
run
rusage all
eprvcd $ctrl_vcd_codes > ctrl_codes.vcd
eprvcd $ctrl_vcd_tests > ctrl_tests.vcd
.endc
.end
