ta_gain: time amplifier gain over residues of 10 to 250 ps, each conversion after one at zero residue

Vdd vdd 0 {vdd}

* ARM is high from the operating point, so the comparators, which need up to 50 ns after an
* enable edge at ss_1v62_m40, have settled before the first slot. FRST lasts 20 ns, two clock
* cycles as the controller gives it, because the core's ground and pedestal phases take about
* 2.5 ns and C1 and C1R then settle to VPED over several more.
* Slot j starts at 10 ns + 29 ns*j with FRST high for its first 20 ns. ST1 rises 23 ns into the
* slot and SP1 one residue later. Slot 0 starts from the operating point and is not measured.
* Even slots from 2 on convert 10 to 250 ps, and each follows a slot at zero residue.
Vfrst frst_src 0 pulse({vdd} 0 30.0n 50p 50p 8.95n 29.0n)
Varm arm_src 0 {vdd}
Vst1 st1_src 0 pulse(0 {vdd} 33.0n 50p 50p 3.25n 29.0n)
Vsp1 sp1_src 0 pwl(
+ 0 0 33.000n 0 33.050n {vdd} 36.300n {vdd} 36.350n 0
+ 62.000n 0 62.050n {vdd} 65.300n {vdd} 65.350n 0 91.010n 0 91.060n {vdd} 94.300n {vdd} 94.350n 0
+ 120.000n 0 120.050n {vdd} 123.300n {vdd} 123.350n 0 149.020n 0 149.070n {vdd} 152.300n {vdd} 152.350n 0
+ 178.000n 0 178.050n {vdd} 181.300n {vdd} 181.350n 0 207.040n 0 207.090n {vdd} 210.300n {vdd} 210.350n 0
+ 236.000n 0 236.050n {vdd} 239.300n {vdd} 239.350n 0 265.120n 0 265.170n {vdd} 268.300n {vdd} 268.350n 0
+ 294.000n 0 294.050n {vdd} 297.300n {vdd} 297.350n 0 323.250n 0 323.300n {vdd} 326.300n {vdd} 326.350n 0)

.include $ROOT/benches/ta_rig.sp
.include $ROOT/spice/tdc_ta.sp
.include $ROOT/benches/timing_options.sp

.save v(vdd) v(st1) v(sp1) v(st2) v(sp2) v(xta.up) v(xta.dn) v(xta.v1) v(xta.v2) v(vped)
.tran 1p 333n 0 50p

.control
run
meas tran supply_level find v(vdd) at=1n
let half = 0.5 * supply_level
compose residues values 10 20 40 120 250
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
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < count
  let step = tout[2 * k + 1] - tout[2 * k]
  let x = tin[2 * k + 1] - tin[2 * k]
  let g = step / x
  echo "gain = $&g"
  let sx = sx + x
  let sy = sy + step
  let sxx = sxx + x * x
  let sxy = sxy + x * step
  let k = k + 1
end
let fit = (count * sxy - sx * sy) / (count * sxx - sx * sx)
echo "gain_fit = $&fit"

* reset delay Trd, the width of DN in the zero-residue conversions
let k = 0
while k < count
  let t0 = 39n + 2 * k * 29n
  let t1 = t0 + 29n
  meas tran tdn_rise when v(xta.dn)=$&half rise=1 from=$&t0 to=$&t1
  meas tran tdn_fall when v(xta.dn)=$&half fall=1 from=$&t0 to=$&t1
  let trd_ps = (tdn_fall - tdn_rise) * 1e12
  echo "trd_ps = $&trd_ps"
  let k = k + 1
end

* ST2 to SP2 at zero residue, and its drift over the run
let zero_first = tout[0] * 1e12
let zero_low = tout[0]
let zero_high = tout[0]
let k = 1
while k < count
  if tout[2 * k] < zero_low
    let zero_low = tout[2 * k]
  end
  if tout[2 * k] > zero_high
    let zero_high = tout[2 * k]
  end
  let k = k + 1
end
let tout0_ps = zero_first
let tout0_drift_ps = (zero_high - zero_low) * 1e12
echo "tout0_ps = $&tout0_ps"
echo "tout0_drift_ps = $&tout0_drift_ps"

let st2_most = vecmax(st2_count)
let sp2_most = vecmax(sp2_count)
let st2_least = vecmin(st2_count)
let sp2_least = vecmin(sp2_count)
echo "st2_edges = $&st2_most"
echo "sp2_edges = $&sp2_most"
echo "st2_edges = $&st2_least"
echo "sp2_edges = $&sp2_least"

* ramp slopes in the 250 ps conversion, well inside UP and the C2 ramp
let t0 = 39n + 9 * 29n
let t1 = t0 + 29n
meas tran tup when v(xta.up)=$&half rise=1 from=$&t0 to=$&t1
meas tran tdn when v(xta.dn)=$&half rise=1 from=$&t0 to=$&t1
let ta = tup + 50p
let tb = tup + 200p
meas tran v1a find v(xta.v1) at=$&ta
meas tran v1b find v(xta.v1) at=$&tb
let ta = tdn + 400p
let tb = tdn + 1000p
meas tran v2a find v(xta.v2) at=$&ta
meas tran v2b find v(xta.v2) at=$&tb
let ratio = ((v1b - v1a) / 150p) / ((v2b - v2a) / 600p)
echo "slope_ratio = $&ratio"

shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
