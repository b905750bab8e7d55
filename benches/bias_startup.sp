bias_startup: bias start-up from a 1 us supply ramp, the sources switching on, and a load step on the pedestal

Vsup vdd 0 pwl(0 0 1u {vdd})
Vmeas vdd vdd_bias 0

xbias vdd_bias 0 vbp vbpc vbn vped tdc_bias

* real loads: source and cascode gates, pedestal, comparator tails
xcore vdd 0 vdd arm vbp vbpc vped 0 vdd 0 vdd 0 vdd v1 v1r v2 tdc_ta_core
xref vdd 0 vdd 0 vbn v2 v1r out_ref tdc_comparator
xsig vdd 0 vdd 0 vbn v2 v1 out_sig tdc_comparator

* ARM at 8 us switches the three sources on into their dump legs
Varm arm_src 0 pwl(0 0 8u 0 8.0001u {vdd})
Rarm arm_src arm_r 200
xba1 arm_r 0 0 vdd vdd arm_b sky130_fd_sc_hd__buf_2
xba2 arm_b 0 0 vdd vdd arm sky130_fd_sc_hd__buf_4

* pedestal load step at 9 us: 400 fF (C1 and C1R) charged to 1 V, switched onto VPED for the
* 20 ns of FRST, then released
Vone one 0 1
Vchg chg_src 0 pwl(0 {vdd} 8.99u {vdd} 8.9901u 0)
Vchgb chgb_src 0 pwl(0 0 8.99u 0 8.9901u {vdd})
Vdmp dmp_src 0 pwl(0 0 9u 0 9.0001u {vdd} 9.02u {vdd} 9.0201u 0)
Rchg chg_src chg_r 200
Rchgb chgb_src chgb_r 200
Rdmp dmp_src dmp_r 200
xbc chg_r 0 0 vdd vdd chg sky130_fd_sc_hd__buf_2
xbcb chgb_r 0 0 vdd vdd chgb sky130_fd_sc_hd__buf_2
xbd dmp_r 0 0 vdd vdd dmp sky130_fd_sc_hd__buf_2

* the charge path is a transmission gate so that the capacitor reaches 1 V at 1.62 V too
XMchargen held chg one 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMchargep held chgb one vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdump vped dmp held 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cheld held 0 400f

.include $ROOT/benches/timing_options.sp
.save i(vmeas) v(vbp) v(vbpc) v(vbn) v(vped) v(held)
.tran 1n 9.5u 0 1n

.control
run
let ibias = i(vmeas)
meas tran ibias_end find ibias at=7.9u
let ibias_ua = ibias_end * 1e6
echo "ibias_ua = $&ibias_ua"

* settle time counted from the end of the supply ramp, up to ARM
let early = time lt 7.9u
let outside = (abs(ibias - ibias_end) gt (0.02 * ibias_end)) * early
let tlast = vecmax(time * outside)
let settle_us = (tlast - 1u) * 1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"

meas tran vbp_idle find v(vbp) at=7.99u
meas tran vbpc_idle find v(vbpc) at=7.99u
meas tran vbn_idle find v(vbn) at=7.99u
meas tran vped_idle find v(vped) at=8.99u
meas tran vped_release find v(vped) at=9.0195u
meas tran held_v find v(held) at=8.999u

* largest move of the source biases after ARM
let armed = (time ge 8u) * (time lt 8.99u)
let vbp_step = vecmax(abs(v(vbp) - vbp_idle) * armed) * 1e3
let vbpc_step = vecmax(abs(v(vbpc) - vbpc_idle) * armed) * 1e3
echo "vbp_step_mv = $&vbp_step"
echo "vbpc_step_mv = $&vbpc_step"

* pedestal kick and its return within 0.1 mV, both from the switch closing
let dumped = time ge 9u
let ped_error = abs(v(vped) - vped_idle) * dumped
let ped_kick = vecmax(ped_error) * 1e3
let ped_last = vecmax(time * (ped_error gt 1e-4))
let ped_settle = (ped_last - 9u) * 1e9
if ped_settle < 0
  let ped_settle = 0
end
let ped_release = (vped_release - vped_idle) * 1e3
echo "ped_kick_mv = $&ped_kick"
echo "ped_release_mv = $&ped_release"
echo "ped_settle_ns = $&ped_settle"

let vbp_mv = vbp_idle * 1e3
let vbpc_mv = vbpc_idle * 1e3
let vbn_mv = vbn_idle * 1e3
let vped_mv = vped_idle * 1e3
echo "vbp_mv = $&vbp_mv"
echo "vbpc_mv = $&vbpc_mv"
echo "vbn_mv = $&vbn_mv"
echo "vped_mv = $&vped_mv"
.endc
.end
