ta_wide: time amplifier gain over residues of 300 to 500 ps, the slow corners' residue range

Vdd vdd 0 {vdd}

* ARM is high from the operating point, so the comparators, which need up to 50 ns after an
* enable edge at ss_1v62_m40, have settled before the first slot. FRST lasts 20 ns, two clock
* cycles as the controller gives it, because the core's ground and pedestal phases take about
* 2.5 ns and C1 and C1R then settle to VPED over several more.
* Slot j starts at 10 ns + 29 ns*j with FRST high for its first 20 ns. ST1 rises 23 ns into the
* slot and SP1 one residue later. Slot 0 starts from the operating point and is not measured.
* Even slots from 2 on convert 300 to 500 ps, and each follows a slot at zero residue.
Vfrst frst_src 0 pulse({vdd} 0 30.0n 50p 50p 8.95n 29.0n)
Varm arm_src 0 {vdd}
Vst1 st1_src 0 pulse(0 {vdd} 33.0n 50p 50p 3.25n 29.0n)
Vsp1 sp1_src 0 pwl(
+ 0 0 33.000n 0 33.050n {vdd} 36.300n {vdd} 36.350n 0
+ 62.000n 0 62.050n {vdd} 65.300n {vdd} 65.350n 0 91.300n 0 91.350n {vdd} 94.300n {vdd} 94.350n 0
+ 120.000n 0 120.050n {vdd} 123.300n {vdd} 123.350n 0 149.400n 0 149.450n {vdd} 152.300n {vdd} 152.350n 0
+ 178.000n 0 178.050n {vdd} 181.300n {vdd} 181.350n 0 207.500n 0 207.550n {vdd} 210.300n {vdd} 210.350n 0)

.include $ROOT/benches/ta_rig.sp
.include $ROOT/spice/tdc_ta.sp
.include $ROOT/benches/timing_options.sp

.save v(vdd) v(st1) v(sp1) v(st2) v(sp2) v(xta.up) v(xta.dn) v(xta.v1) v(xta.v2) v(vped)
.tran 1p 217n 0 50p

.control
run
meas tran supply_level find v(vdd) at=1n
let half = 0.5 * supply_level
compose residues values 300 400 500
let count = length(residues)
let slots = 2 * count
let tout = vector(slots)
let tin = vector(slots)
let st2_count = vector(slots)
let sp2_count = vector(slots)

* rising edges of ST2 and SP2 over the run, counted per slot below
let points = length(time)
let st2_high = v(st2) gt half
let sp2_high = v(sp2) gt half
let st2_rise = (st2_high[1,points-1] - st2_high[0,points-2]) gt 0.5
let sp2_rise = (sp2_high[1,points-1] - sp2_high[0,points-2]) gt 0.5
let times = time[1,points-1]

let j = 0
while j < slots
  let t0 = 39n + j * 29n
  let t1 = t0 + 29n + 4n * (j eq (slots - 1))
  meas tran tst2 when v(st2)=$&half rise=1 from=$&t0 to=$&t1
  meas tran tsp2 when v(sp2)=$&half rise=1 from=$&t0 to=$&t1
  meas tran tst1 when v(st1)=$&half rise=1 from=$&t0 to=$&t1
  meas tran tsp1 when v(sp1)=$&half rise=1 from=$&t0 to=$&t1
  let tout[j] = tsp2 - tst2
  let tin[j] = tsp1 - tst1
  let inslot = (times ge t0) and (times lt t1)
  let st2_count[j] = mean(st2_rise * inslot) * length(times)
  let sp2_count[j] = mean(sp2_rise * inslot) * length(times)
  let j = j + 1
end

* gain of each residue against the zero-residue conversion just before it, both
* intervals taken on the pins
let k = 0
while k < count
  let g = (tout[2 * k + 1] - tout[2 * k]) / (tin[2 * k + 1] - tin[2 * k])
  echo "gain_wide = $&g"
  let k = k + 1
end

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
