ta_late: time amplifier gain when STOP comes at the end of a 1 MS/s slot, 960 ns after FRST falls

Vdd vdd 0 {vdd}

* At SLOT = 100 ARM stays high for 97 cycles after FRST falls when no DONE comes. We take the
* last START at 920 ns and STOP 40 ns after it, so C1, C1R and C2 float for 960 ns before the
* conversion. ARM is held from the operating point, as in ta_gain.
* Slot 0 (10 to 39 ns) starts from the operating point and is not measured. Slots 1 to 3 last
* 1 us from 39 ns, with FRST for their first 20 ns and SP1 0, 10 and 250 ps after ST1.
Vfrst frst_src 0 pwl(0 {vdd} 30.0n {vdd} 30.05n 0
+ 39.0n 0 39.05n {vdd} 59.0n {vdd} 59.05n 0
+ 1039.0n 0 1039.05n {vdd} 1059.0n {vdd} 1059.05n 0
+ 2039.0n 0 2039.05n {vdd} 2059.0n {vdd} 2059.05n 0)
Varm arm_src 0 {vdd}
Vst1 st1_src 0 pwl(0 0 33.0n 0 33.05n {vdd} 36.3n {vdd} 36.35n 0
+ 1019.0n 0 1019.05n {vdd} 1022.3n {vdd} 1022.35n 0
+ 2019.0n 0 2019.05n {vdd} 2022.3n {vdd} 2022.35n 0
+ 3019.0n 0 3019.05n {vdd} 3022.3n {vdd} 3022.35n 0)
Vsp1 sp1_src 0 pwl(0 0 33.0n 0 33.05n {vdd} 36.3n {vdd} 36.35n 0
+ 1019.0n 0 1019.05n {vdd} 1022.3n {vdd} 1022.35n 0
+ 2019.01n 0 2019.06n {vdd} 2022.3n {vdd} 2022.35n 0
+ 3019.25n 0 3019.3n {vdd} 3022.3n {vdd} 3022.35n 0)

.include $ROOT/benches/ta_rig.sp
.include $ROOT/spice/tdc_ta.sp
.include $ROOT/benches/timing_options.sp

.save v(vdd) v(st1) v(sp1) v(st2) v(sp2) v(xta.v1r) v(xta.v2)
.tran 1p 3039n 0 2n

.control
run
meas tran supply_level find v(vdd) at=1n
let half = 0.5 * supply_level
compose residues values 0 10 250
let slots = length(residues)
let tout = vector(slots)
let tin = vector(slots)
let st2_count = vector(slots)
let sp2_count = vector(slots)

let points = length(time)
let st2_high = v(st2) gt half
let sp2_high = v(sp2) gt half
let st2_rise = (st2_high[1,points-1] - st2_high[0,points-2]) gt 0.5
let sp2_rise = (sp2_high[1,points-1] - sp2_high[0,points-2]) gt 0.5
let times = time[1,points-1]

* each slot from FRST falling to its end; C1R over C2 just before ST1. ST1 to SP1 and ST2 to SP2
* are measured as intervals, since a time found near 3 us keeps only whole picoseconds
let j = 0
while j < slots
  let t0 = 59n + j * 1000n
  let t1 = t0 + 980n
  let tst1 = t0 + 960n
  meas tran tout_slot trig v(st2) val=$&half rise=1 td=$&t0 targ v(sp2) val=$&half rise=1 td=$&t0
  let tout[j] = tout_slot
  meas tran tin_slot trig v(st1) val=$&half rise=1 td=$&t0 targ v(sp1) val=$&half rise=1 td=$&t0
  let tin[j] = tin_slot
  let inslot = (times ge t0) and (times lt t1)
  let st2_count[j] = mean(st2_rise * inslot) * length(times)
  let sp2_count[j] = mean(sp2_rise * inslot) * length(times)
  meas tran v1r_late find v(xta.v1r) at=$&tst1
  meas tran v2_late find v(xta.v2) at=$&tst1
  let headroom_mv = (v1r_late - v2_late) * 1000
  echo "c2_headroom_mv = $&headroom_mv"
  let j = j + 1
end

* gain of each residue against the zero-residue conversion of slot 1, both intervals on the pins
let k = 1
while k < slots
  let g = (tout[k] - tout[0]) / (tin[k] - tin[0])
  echo "gain = $&g"
  let k = k + 1
end
let tout0_ps = tout[0] * 1e12
echo "tout0_ps = $&tout0_ps"

let st2_most = vecmax(st2_count)
let sp2_most = vecmax(sp2_count)
let st2_least = vecmin(st2_count)
let sp2_least = vecmin(sp2_count)
echo "st2_edges = $&st2_most"
echo "sp2_edges = $&sp2_most"
echo "st2_edges = $&st2_least"
echo "sp2_edges = $&sp2_least"

shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
