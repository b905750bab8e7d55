Ring oscillator, counter and Vernier testbench

* supply
VDD vdd 0 {vdd}
VSS vss 0 0

* ring control, buffered by kit cells for real edges
vrst rst_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vrun run_in 0 pwl(0 0 1.5n 0 1.55n {vdd} 21.5n {vdd} 21.55n 0)
vstop stop_in 0 pwl(0 0 17.33n 0 17.38n {vdd} 19n {vdd} 19.05n 0)
xbrst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xbrun run_in vss vss vdd vdd run sky130_fd_sc_hd__buf_2
xbstop stop_in vss vss vdd vdd stop sky130_fd_sc_hd__buf_2

* ring and counter
xring vdd vss run rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tdc_ring
xcnt vdd vss rst ph0 cnt0 cnt1 cnt2 cnt3 cnt4 tdc_counter

* phase loads: STOP samplers and one kit inverter a phase
xsmp0 vdd vss stop ph0 ph4 smp0 smpb0 tdc_sampler
xsmp1 vdd vss stop ph1 ph5 smp1 smpb1 tdc_sampler
xsmp2 vdd vss stop ph2 ph6 smp2 smpb2 tdc_sampler
xsmp3 vdd vss stop ph3 ph7 smp3 smpb3 tdc_sampler
xsmp4 vdd vss stop ph4 ph0 smp4 smpb4 tdc_sampler
xsmp5 vdd vss stop ph5 ph1 smp5 smpb5 tdc_sampler
xsmp6 vdd vss stop ph6 ph2 smp6 smpb6 tdc_sampler
xsmp7 vdd vss stop ph7 ph3 smp7 smpb7 tdc_sampler
xld0 ph0 vss vss vdd vdd ldo0 sky130_fd_sc_hd__inv_1
xld1 ph1 vss vss vdd vdd ldo1 sky130_fd_sc_hd__inv_1
xld2 ph2 vss vss vdd vdd ldo2 sky130_fd_sc_hd__inv_1
xld3 ph3 vss vss vdd vdd ldo3 sky130_fd_sc_hd__inv_1
xld4 ph4 vss vss vdd vdd ldo4 sky130_fd_sc_hd__inv_1
xld5 ph5 vss vss vdd vdd ldo5 sky130_fd_sc_hd__inv_1
xld6 ph6 vss vss vdd vdd ldo6 sky130_fd_sc_hd__inv_1
xld7 ph7 vss vss vdd vdd ldo7 sky130_fd_sc_hd__inv_1

* Vernier inputs: nine conversions, SP2 - ST2 = 0 to 800 ps
* Pulses last 8 ns with 3.5 ns low between them. A falling edge travels the lines more slowly
* than a rising one at the slow cold corner, and a shorter low gap closes before the last stages.
* One PWL source a line, with 100 ps edges: with 50 ps edges ngspice stopped with "timestep too
* small" at the ST2 fall of the seventh conversion (79 ns).
vst2 st2_in 0 pwl(0 0
+ 2.0000n 0 2.1000n {vdd} 10.0000n {vdd} 10.1000n 0
+ 13.5000n 0 13.6000n {vdd} 21.5000n {vdd} 21.6000n 0
+ 25.0000n 0 25.1000n {vdd} 33.0000n {vdd} 33.1000n 0
+ 36.5000n 0 36.6000n {vdd} 44.5000n {vdd} 44.6000n 0
+ 48.0000n 0 48.1000n {vdd} 56.0000n {vdd} 56.1000n 0
+ 59.5000n 0 59.6000n {vdd} 67.5000n {vdd} 67.6000n 0
+ 71.0000n 0 71.1000n {vdd} 79.0000n {vdd} 79.1000n 0
+ 82.5000n 0 82.6000n {vdd} 90.5000n {vdd} 90.6000n 0
+ 94.0000n 0 94.1000n {vdd} 102.0000n {vdd} 102.1000n 0)
vsp2 sp2_in 0 pwl(0 0
+ 2.0000n 0 2.1000n {vdd} 10.0000n {vdd} 10.1000n 0
+ 13.6000n 0 13.7000n {vdd} 21.6000n {vdd} 21.7000n 0
+ 25.2000n 0 25.3000n {vdd} 33.2000n {vdd} 33.3000n 0
+ 36.8000n 0 36.9000n {vdd} 44.8000n {vdd} 44.9000n 0
+ 48.4000n 0 48.5000n {vdd} 56.4000n {vdd} 56.5000n 0
+ 60.0000n 0 60.1000n {vdd} 68.0000n {vdd} 68.1000n 0
+ 71.6000n 0 71.7000n {vdd} 79.6000n {vdd} 79.7000n 0
+ 83.2000n 0 83.3000n {vdd} 91.2000n {vdd} 91.3000n 0
+ 94.8000n 0 94.9000n {vdd} 102.8000n {vdd} 102.9000n 0)
xbst2 st2_in vss vss vdd vdd st2 sky130_fd_sc_hd__buf_2
xbsp2 sp2_in vss vss vdd vdd sp2 sky130_fd_sc_hd__buf_2
xvern vdd vss st2 sp2
+ vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23
+ done tdc_vernier

.include $ROOT/spice/tdc_ring.sp
.include $ROOT/spice/tdc_counter.sp
.include $ROOT/spice/tdc_vernier.sp

* KLU is faster on a deck of this size. It would break .noise, which this bench does not run.
.option klu method=gear

.save v(vdd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.save v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(st2) v(sp2) v(done)
.save v(vt0) v(vt1) v(vt2) v(vt3) v(vt4) v(vt5) v(vt6) v(vt7) v(vt8) v(vt9) v(vt10) v(vt11) v(vt12) v(vt13) v(vt14) v(vt15) v(vt16) v(vt17) v(vt18) v(vt19) v(vt20) v(vt21) v(vt22) v(vt23)

.control
tran 20p 105.5n
let vh = mean(v(vdd)) / 2

* ring ticks
let hi = v(ph0) gt vh
let np = length(hi)
let rises = floor(mean((hi[1,np-1] - hi[0,np-2]) gt 0.5) * (np - 1) + 0.5)
meas tran ph0_first when v(ph0)=$&vh rise=3
meas tran ph0_last when v(ph0)=$&vh rise=$&rises
let tau_ps = 1e12 * (ph0_last - ph0_first) / (8 * (rises - 3))
let period_ns = 8e-3 * tau_ps
echo "tau_ps = $&tau_ps"
echo "period_ns = $&period_ns"

* tick spacings, averaged over the periods after the second
let spacing = vector(8) * 0
let m = 3
while m lt rises
  let k = 0
  meas tran tick_prev when v(ph0)=$&vh rise=$&m
  while k lt 8
    let kn = k + 1
    let mn = m
    if kn eq 8
      let kn = 0
      let mn = m + 1
    end
    meas tran tick_next when v(ph$&kn)=$&vh rise=$&mn
    let spacing[k] = spacing[k] + tick_next - tick_prev
    let tick_prev = tick_next
    let k = k + 1
  end
  let m = m + 1
end
let spacing = 1e12 * spacing / (rises - 3)
let tau_spread_ps = vecmax(spacing) - vecmin(spacing)
echo "tau_spread_ps = $&tau_spread_ps"

* counter after the ring has stopped
meas tran cnt_bit0 find v(cnt0) at=23n
meas tran cnt_bit1 find v(cnt1) at=23n
meas tran cnt_bit2 find v(cnt2) at=23n
meas tran cnt_bit3 find v(cnt3) at=23n
meas tran cnt_bit4 find v(cnt4) at=23n
let count = (cnt_bit0 gt vh) + 2 * (cnt_bit1 gt vh) + 4 * (cnt_bit2 gt vh) + 8 * (cnt_bit3 gt vh) + 16 * (cnt_bit4 gt vh)
let expected = rises - 32 * floor(rises / 32)
let cnt_ok = count eq expected
echo "ph0_rises = $&rises"
echo "count_read = $&count"
echo "cnt_ok = $&cnt_ok"

* Vernier thermometer codes, read before each conversion ends
let deltas = vector(9) * 100
let codes = vector(9) * 0
let vernier_mono = 1
let j = 0
while j lt 9
  let t_read = 2e-09 + j * 1.15e-08 + 7.8e-09
  let idx = length(time) - mean(time gt t_read) * length(time)
  let i = 0
  let last = 1
  let code = 0
  while i lt 24
    let bit = v(vt$&i)[idx] gt vh
    if bit gt last
      let vernier_mono = 0
    end
    let code = code + bit
    let last = bit
    let i = i + 1
  end
  let codes[j] = code
  if j gt 0
    if code lt codes[j-1]
      let vernier_mono = 0
    end
  end
  echo "vernier_code_$&j = $&code"
  let j = j + 1
end

* least-squares step over the conversions with a code inside 1 to 23
let nfit = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let j = 0
while j lt 9
  if codes[j] gt 0
    if codes[j] lt 24
      let nfit = nfit + 1
      let sx = sx + deltas[j]
      let sy = sy + codes[j]
      let sxx = sxx + deltas[j] * deltas[j]
      let sxy = sxy + deltas[j] * codes[j]
    end
  end
  let j = j + 1
end
let vstep_ps = (nfit * sxx - sx * sx) / (nfit * sxy - sx * sy)
let k_ratio = 4 * tau_ps / vstep_ps
echo "vstep_ps = $&vstep_ps"
echo "k_ratio = $&k_ratio"
echo "vernier_mono = $&vernier_mono"

* DONE after ST2, first conversion
meas tran st2_edge when v(st2)=$&vh rise=1
meas tran done_edge when v(done)=$&vh rise=1
let done_ns = 1e9 * (done_edge - st2_edge)
echo "done_ns = $&done_ns"

* simulator time
rusage time > cpu_time.txt
echo s/^Total analysis time.*= */cpu_s = /p > cpu_time.sed
shell sed -n -f cpu_time.sed cpu_time.txt
.endc

.end
