comparator: start from disabled, then a 0.25 mV/ps ramp against levels of 0.05 to 0.65 V held on a floating MIM capacitor

.include $ROOT/benches/timing_options.sp

Vdd vdd 0 {vdd}
Vsense vdd vdd_cmp 0

* EN rises at 5 ns and PASS at 6 ns, both through kit buffers
Ven en_src 0 pwl(0 0 5n 0 5.05n {vdd})
Vpass pass_src 0 pwl(0 0 6n 0 6.05n {vdd})
Ren en_src en_r 200
Rpass pass_src pass_r 200
xben en_r 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbpass pass_r 0 0 vdd vdd pass sky130_fd_sc_hd__buf_2

* INN is a 200 fF MIM capacitor, charged through a kit transmission gate and then left floating.
* The gate is closed 0 to 2 ns (0.1 V for the start-up case) and for 1.8 ns at the start of each
* 8.5 ns slot from 60 ns, while INP sits at 0 V.
Vlevel level 0 pwl(0 0.1 60n 0.1 60.05n 0.05 68.5n 0.05 68.55n 0.15 77n 0.15 77.05n 0.25 85.5n 0.25
+ 85.55n 0.35 94n 0.35 94.05n 0.45 102.5n 0.45 102.55n 0.55 111n 0.55
+ 111.05n 0.65 119.5n 0.65)
Vhold hold_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 60.2n 0 60.25n {vdd} 62n {vdd} 62.05n 0
+ 68.7n 0 68.75n {vdd} 70.5n {vdd} 70.55n 0 77.2n 0 77.25n {vdd} 79n {vdd} 79.05n 0
+ 85.7n 0 85.75n {vdd} 87.5n {vdd} 87.55n 0 94.2n 0 94.25n {vdd} 96n {vdd} 96.05n 0
+ 102.7n 0 102.75n {vdd} 104.5n {vdd} 104.55n 0 111.2n 0 111.25n {vdd} 113n {vdd} 113.05n 0)
Rhold hold_src hold_r 200
xbhold hold_r 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xihold hold 0 0 vdd vdd holdb sky130_fd_sc_hd__inv_2
xtn level hold inn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp level holdb inn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xc2 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1

* INP ramps from 0 V at 0.25 mV/ps: through 0.1 V 50 ns after EN, then 2.5 ns into each slot
Vinp inp_src 0 pwl(0 0 55n 0 57.8n 0.7 59n 0.7 59.1n 0
+ 62.5n 0 65.1n 0.65 65.2n 0 71n 0 74n 0.75 74.1n 0
+ 79.5n 0 82.9n 0.85 83n 0 88n 0 91.8n 0.95 91.9n 0 96.5n 0 100.7n 1.05 100.8n 0
+ 105n 0 109.6n 1.15 109.7n 0 113.5n 0 118.5n 1.25)
Rinp inp_src inp 1k

xbias vdd 0 vbp vbpc vbn vped tdc_bias
xcmp vdd_cmp 0 en pass vbn inp inn out tdc_comparator
xload out 0 0 vdd vdd out_load sky130_fd_sc_hd__buf_2

.save v(inp) v(inn) v(out) v(vdd) v(en) i(vsense)
.tran 1p 119.5n 0 5p

.control
run
meas tran supply_level find v(vdd) at=1n
let half = 0.5 * supply_level

* rising OUT edges before the first ramp, and any ramp without exactly one
* The counts are rounded, because a mean times the vector length is not an exact integer.
let points = length(time)
let out_high = v(out) gt half
let out_rise = (out_high[1,points-1] - out_high[0,points-2]) gt 0.5
let times = time[1,points-1]
let count = length(times)
let false_edges = floor(mean(out_rise * (times lt 55.1n)) * count + 0.5)
echo "cmp_startup_edges = $&false_edges"
let k = 0
while k < 8
  let t0 = 51.5n + k * 8.5n + 3.5n * (k eq 0)
  let t1 = 60n + k * 8.5n
  let edges = floor(mean(out_rise * (times ge t0) * (times lt t1)) * count + 0.5)
  let false_edges = false_edges + abs(edges - 1)
  let k = k + 1
end
echo "cmp_false_edges = $&false_edges"

* supply current while disabled and once armed
meas tran off_current avg i(vsense) from=3n to=4.5n
meas tran armed_current avg i(vsense) from=50n to=54.5n
let off_na = off_current * 1e9
let armed_ua = armed_current * 1e6
echo "cmp_off_na = $&off_na"
echo "cmp_supply_ua = $&armed_ua"

* valid once the supply current stays within 5% of its armed value
meas tran ten when v(en)=$&half rise=1
let band_low = 0.95 * armed_current
let band_high = 1.05 * armed_current
let tlow = ten
let thigh = ten
meas tran tlow when i(vsense)=$&band_low cross=last from=5n to=54.5n
meas tran thigh when i(vsense)=$&band_high cross=last from=5n to=54.5n
let tsettled = tlow
if thigh > tlow
  let tsettled = thigh
end
let valid_ns = (tsettled - ten) * 1e9
echo "cmp_enable_ns = $&valid_ns"

* first crossing, 50 ns after EN, against the 0.1 V held level
meas tran held find v(inn) at=54.9n
let tcross = -1
let tout = -1
meas tran tcross when v(inp)=$&held rise=1 from=55n to=59n
meas tran tout when v(out)=$&half rise=1 from=55n to=59n
let delay_enable = (tout - tcross) * 1e12
echo "cmp_enable_delay_ps = $&delay_enable"

* delay per level: from INP crossing the level held before the ramp, to OUT
compose levels values 0.05 0.15 0.25 0.35 0.45 0.55 0.65
let delays = vector(7)
let i = 0
while i < 7
  let t0 = 60n + i * 8.5n + 2.5n
  let t1 = t0 + 6n
  let ts = t0 - 0.1n
  meas tran held find v(inn) at=$&ts
  let tcross = -1
  let tout = -1
  meas tran tcross when v(inp)=$&held rise=1 from=$&t0 to=$&t1
  meas tran tout when v(out)=$&half rise=1 from=$&t0 to=$&t1
  meas tran kicked find v(inn) at=$&tout
  let delays[i] = (tout - tcross) * 1e12
  let d = delays[i]
  let kick = (kicked - held) * 1e3
  echo "cmp_delay_ps = $&d"
  echo "cmp_kick_mv = $&kick"
  let i = i + 1
end
let spread = vecmax(delays) - vecmin(delays)
echo "cmp_delay_spread_ps = $&spread"
.endc
.end
