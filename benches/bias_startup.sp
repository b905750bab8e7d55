bias_startup: bias start-up from a 1 us supply ramp, with the amplifier core and two comparators as loads

Vsup vdd 0 pwl(0 0 1u {vdd})
Vmeas vdd vdd_bias 0

xbias vdd_bias 0 vbp vbpc vbn vped tdc_bias

* real loads: source and cascode gates, pedestal, comparator tails
xcore vdd 0 vdd vdd vbp vbpc vped 0 vdd 0 vdd v1 v1r v2 tdc_ta_core
xref vdd 0 vdd 0 vbn v2 v1r out_ref tdc_comparator
xsig vdd 0 vdd 0 vbn v2 v1 out_sig tdc_comparator

.save i(vmeas) v(vbp) v(vbn) v(vped)
.tran 1n 10u 0 5n

.control
run
let ibias = i(vmeas)
meas tran ibias_end find ibias at=9.9u
let ibias_ua = ibias_end * 1e6
echo "ibias_ua = $&ibias_ua"

* settle time counted from the end of the supply ramp at 1 us
let outside = abs(ibias - ibias_end) gt (0.02 * ibias_end)
let tlast = vecmax(time * outside)
let settle_us = (tlast - 1u) * 1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"
meas tran vped_end find v(vped) at=9.9u
.endc
.end
