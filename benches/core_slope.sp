core_slope: ramp slopes of C1 and C2 in the amplifier core alone, loaded by its two comparators

Vdd vdd 0 {vdd}

* FRST resets to 20 ns; UP, DN and RUN open together at 30 ns, UP and DN close at 30.6 ns
Vfrst frst_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Varm arm_src 0 pwl(0 0 1n 0 1.05n {vdd})
Vup up_src 0 pwl(0 0 30n 0 30.05n {vdd} 30.6n {vdd} 30.65n 0)
Vrun run_src 0 pwl(0 0 30n 0 30.05n {vdd} 32n {vdd} 32.05n 0)
Rfrst frst_src frst_r 200
Rarm arm_src arm_r 200
Rup up_src up_r 200
Rrun run_src run_r 200
xbf frst_r 0 0 vdd vdd frst sky130_fd_sc_hd__buf_2
xba arm_r 0 0 vdd vdd arm sky130_fd_sc_hd__buf_2
xbu up_r 0 0 vdd vdd up sky130_fd_sc_hd__buf_4
xbub up_r 0 0 vdd vdd upb sky130_fd_sc_hd__inv_4
xbd up_r 0 0 vdd vdd dn sky130_fd_sc_hd__buf_4
xbdb up_r 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_4
xbr run_r 0 0 vdd vdd run sky130_fd_sc_hd__buf_4
xbrb run_r 0 0 vdd vdd runb sky130_fd_sc_hd__inv_4

xbias vdd 0 vbp vbpc vbn vped tdc_bias
xcore vdd 0 frst arm vbp vbpc vped up upb dn dnb run runb v1 v1r v2 tdc_ta_core
xref vdd 0 arm 0 vbn v2 v1r st2 tdc_comparator
xsig vdd 0 arm 0 vbn v2 v1 sp2 tdc_comparator

.include $ROOT/build/spice/tdc_bias.spice
.include $ROOT/build/spice/tdc_comparator.spice
.include $ROOT/benches/timing_options.sp

.save v(v1) v(v1r) v(v2)
.tran 1p 33n 0 10p

.control
run
* slopes over the middle of the common charging window
meas tran v1_start find v(v1) at=30.35n
meas tran v1_end find v(v1) at=30.55n
meas tran v2_start find v(v2) at=30.35n
meas tran v2_end find v(v2) at=30.55n
let k1 = (v1_end - v1_start) / 200
let k2 = (v2_end - v2_start) / 200
let slope_ratio = k1 / k2
let k1_mv_ps = 1000 * k1
echo "k1_mv_ps = $&k1_mv_ps"
echo "core_slope_ratio = $&slope_ratio"
.endc
.end
