potter-tdc supply current at 1 MS/s with 20 ns intervals
.param slot=100
.include $ROOT/benches/column_rig.sp

vdd VDD 0 {vdd}
vss VSS 0 0
vmode MODE 0 0

* Slot k starts with FRST at 55 ns + k*1 us and ARM rises 20 ns later. START comes 100 ns
* after ARM and STOP 20 ns after START.
vstart start_src 0 pulse(0 {vdd} 175n 50p 50p 8n 1u)
vstop stop_src 0 pulse(0 {vdd} 195n 50p 50p 4n 1u)

.option bypass=0
.save i(vdd) v(DONE)
.tran 20p 3.06u 0 1n

.control
run
rusage all
* two whole slots after the first, which starts from the operating point
meas tran iavg avg i(vdd) from=1055n to=3055n
meas tran ndone_slot1 when v(DONE)=0.9 rise=2
let idd_avg_ua = -iavg*1e6
echo "idd_avg_ua = $&idd_avg_ua"
eprvcd $ctrl_vcd_codes > ctrl_codes.vcd
.endc
.end
