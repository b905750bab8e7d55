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
* The column and the controller's output buffers, on transistors
let idd_column_ua = -iavg*1e6
* The controller's own logic runs in Icarus and draws nothing here. Its share is the OpenROAD
* flow's power estimate from the tt Liberty at 1.8 V and 100 MHz, one net in ten toggling each
* cycle (the flow bench's controller_power_uw, CI run on 469f442), drawn over the whole slot as
* its clock never stops. It stands in until the routed controller runs on the kit's cell transistors.
let ctrl_logic_uw = 2173.96
let ctrl_logic_ua = ctrl_logic_uw / 1.8
* the converter's average, which the specification's row reads
let idd_avg_ua = idd_column_ua + ctrl_logic_ua
echo "idd_column_ua = $&idd_column_ua"
echo "ctrl_logic_uw = $&ctrl_logic_uw"
echo "idd_avg_ua = $&idd_avg_ua"
eprvcd $ctrl_vcd_codes > ctrl_codes.vcd
.endc
.end
