STOP sampler: a phase and its complement crossing 400 to 0 ps after the clock, one slot each

.include $ROOT/benches/timing_options.sp

vdd vdd 0 {vdd}

* The clock's period is 2 ps longer than the phases', so each slot's crossing comes 2 ps
* earlier against CLK, from 400 ps after CLK's source edge in the first slot to 0 in the last.
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.6n 3.002n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* The ring's phases cross at mid-rail with about 5 mV/ps, and the rising one stays high for the
* rest of the evaluation, which is what turns the other input off while the latch integrates.
vd d 0 pulse(0 {vdd} 1.235n 330p 50p 1.6n 3n)
vdb db 0 pulse({vdd} 0 1.235n 330p 50p 1.6n 3n)

xs vdd 0 clk d db q qb tdc_sampler
xlq q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_2
xlqb qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__buf_2

.save v(clk) v(d) v(q) v(qb)
.tran 1p 604n 0 5p

.control
run
rusage all
meas tran supply_level find v(clk) at=2.2n
let half = 0.5 * supply_level
let full = 0.9 * supply_level

* slot k: from the crossing to the first time Q or QB is at 90% of the supply
let qmax = 0.5 * (v(q) + v(qb) + abs(v(q) - v(qb)))
let worst = 0
let worst_offset = 0
let worst_clock = 0
let settles = vector(201)
let k = 0
while k < 201
  let n = k + 1
  meas tran tclk when v(clk)=$&half rise=$&n
  meas tran tcross when v(d)=$&half rise=$&n
  let t1 = tclk + 1.5n
  let tfull = t1
  meas tran tfull when qmax=$&full rise=1 from=$&tclk to=$&t1
  let settle = (tfull - tcross) * 1e12
  let settles[k] = settle
  if settle > worst
    let worst = settle
    let worst_offset = 400 - 2 * k
    let worst_clock = (tfull - tclk) * 1e12
  end
  let k = k + 1
end
echo "sampler_settle_ps = $&worst"
echo "sampler_settle_clock_ps = $&worst_clock"
echo "sampler_worst_offset_ps = $&worst_offset"
echo "settles $&settles"
.endc
.end
