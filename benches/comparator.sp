comparator: delay of a 0.25 mV/ps ramp crossing held levels from 0.05 to 0.65 V

Vdd vdd 0 {vdd}

* INN steps between levels while INP sits 100 mV below, then INP ramps through
Vinn inn_src 0 pwl(
+ 0 0.05 6n 0.05 6.1n 0.15 10n 0.15 10.1n 0.25 14n 0.25
+ 14.1n 0.35 18n 0.35 18.1n 0.45 22n 0.45 22.1n 0.55 26n 0.55
+ 26.1n 0.65)
Vinp inp_src 0 pwl(
+ 0 -0.05 3.5n -0.05 4.3n 0.15 6n 0.15 6.1n 0.05 7.5n 0.05
+ 8.3n 0.25 10n 0.25 10.1n 0.15 11.5n 0.15 12.3n 0.35 14n 0.35
+ 14.1n 0.25 15.5n 0.25 16.3n 0.45 18n 0.45 18.1n 0.35 19.5n 0.35
+ 20.3n 0.55 22n 0.55 22.1n 0.45 23.5n 0.45 24.3n 0.65 26n 0.65
+ 26.1n 0.55 27.5n 0.55 28.3n 0.75)
Rinn inn_src inn 1k
Rinp inp_src inp 1k
Ven en 0 {vdd}

xbias vdd 0 vbp vbpc vbn vped tdc_bias
xcmp vdd 0 en en vbn inp inn out tdc_comparator
xload out 0 0 vdd vdd out_load sky130_fd_sc_hd__buf_2

.save v(inp) v(inn) v(out) v(vdd)
.tran 1p 30n 0 5p

.control
run
meas tran supply_level find v(vdd) at=1n
let vh = 0.5 * supply_level
compose levels values 0.05 0.15 0.25 0.35 0.45 0.55 0.65
let delays = vector(7)
let i = 0
while i < 7
  let t0 = 2n + i * 4n + 1n
  let t1 = t0 + 3n
  meas tran tcross when v(inp)=v(inn) rise=1 from=$&t0 to=$&t1
  meas tran tout when v(out)=$&vh rise=1 from=$&t0 to=$&t1
  let delays[i] = (tout - tcross) * 1e12
  let d = delays[i]
  echo "cmp_delay_ps = $&d"
  let i = i + 1
end
let spread = vecmax(delays) - vecmin(delays)
echo "cmp_delay_spread_ps = $&spread"
.endc
.end
