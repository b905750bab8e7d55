Residue block: the phase delay from a phase's rise to its gate input

.include $ROOT/benches/timing_options.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* PH0 ramps as the samplers' inputs do; every other input sits still
vph PH0 0 pwl(0 0 1n 0 1.33n {vdd})
xres VDD VSS VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS PH0 VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS run stops st1 sp1 tdc_residue

.save v(VDD) v(PH0) v(xres.dph0)
.tran 1p 4n 0 5p

.control
run
rusage all
meas tran supply find v(VDD) at=0.5n
let half = 0.5 * supply
meas tran tph when v(PH0)=$&half rise=1
meas tran tdph when v(xres.dph0)=$&half rise=1
let delay = (tdph - tph) * 1e12
echo "phase_delay_ps = $&delay"
.endc
.end
