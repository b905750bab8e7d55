ta_gain: time amplifier gain over residue, sequential conversions

Vdd vdd 0 {vdd}

* edges through source resistance and kit buffers
Vfrst frst_src 0 pwl(
+ 0 {vdd} 11.5n {vdd} 11.55n 0 17.9n 0
+ 17.95n {vdd} 19.5n {vdd} 19.55n 0 25.9n 0
+ 25.95n {vdd} 27.5n {vdd} 27.55n 0 33.9n 0
+ 33.95n {vdd} 35.5n {vdd} 35.55n 0 41.9n 0
+ 41.95n {vdd} 43.5n {vdd} 43.55n 0 49.9n 0
+ 49.95n {vdd} 51.5n {vdd} 51.55n 0 57.9n 0
+ 57.95n {vdd} 59.5n {vdd} 59.55n 0 65.9n 0
+ 65.95n {vdd} 67.5n {vdd} 67.55n 0 73.9n 0
+ 73.95n {vdd} 75.5n {vdd} 75.55n 0 81.9n 0
+ 81.95n {vdd} 83.5n {vdd} 83.55n 0 89.9n 0
+ 89.95n {vdd} 91.5n {vdd} 91.55n 0 97.9n 0
+ 97.95n {vdd} 99.5n {vdd} 99.55n 0 107.9n 0
+ 107.95n {vdd})
Varm arm_src 0 pwl(0 0 1n 0 1.05n {vdd})
Vst1 st1_src 0 pwl(
+ 0 0 12.5n 0 12.55n {vdd} 15.6n {vdd}
+ 15.65n 0 20.5n 0 20.55n {vdd} 23.6n {vdd}
+ 23.65n 0 28.5n 0 28.55n {vdd} 31.6n {vdd}
+ 31.65n 0 36.5n 0 36.55n {vdd} 39.6n {vdd}
+ 39.65n 0 44.5n 0 44.55n {vdd} 47.6n {vdd}
+ 47.65n 0 52.5n 0 52.55n {vdd} 55.6n {vdd}
+ 55.65n 0 60.5n 0 60.55n {vdd} 63.6n {vdd}
+ 63.65n 0 68.5n 0 68.55n {vdd} 71.6n {vdd}
+ 71.65n 0 76.5n 0 76.55n {vdd} 79.6n {vdd}
+ 79.65n 0 84.5n 0 84.55n {vdd} 87.6n {vdd}
+ 87.65n 0 92.5n 0 92.55n {vdd} 95.6n {vdd}
+ 95.65n 0 100.5n 0 100.55n {vdd} 103.6n {vdd}
+ 103.65n 0)
Vsp1 sp1_src 0 pwl(
+ 0 0 12.5n 0 12.55n {vdd} 15.8n {vdd}
+ 15.85n 0 20.51n 0 20.56n {vdd} 23.8n {vdd}
+ 23.85n 0 28.52n 0 28.57n {vdd} 31.8n {vdd}
+ 31.85n 0 36.54n 0 36.59n {vdd} 39.8n {vdd}
+ 39.85n 0 44.58n 0 44.63n {vdd} 47.8n {vdd}
+ 47.85n 0 52.62n 0 52.67n {vdd} 55.8n {vdd}
+ 55.85n 0 60.66n 0 60.71n {vdd} 63.8n {vdd}
+ 63.85n 0 68.7n 0 68.75n {vdd} 71.8n {vdd}
+ 71.85n 0 76.75n 0 76.8n {vdd} 79.8n {vdd}
+ 79.85n 0 84.8n 0 84.85n {vdd} 87.8n {vdd}
+ 87.85n 0 92.9n 0 92.95n {vdd} 95.8n {vdd}
+ 95.85n 0 101n 0 101.05n {vdd} 103.8n {vdd}
+ 103.85n 0)

Rfrst frst_src frst_r 200
Rarm arm_src arm_r 200
Rst1 st1_src st1_r 200
Rsp1 sp1_src sp1_r 200
xbf1 frst_r 0 0 vdd vdd frst_b sky130_fd_sc_hd__buf_2
xbf2 frst_b 0 0 vdd vdd frst sky130_fd_sc_hd__buf_4
xba1 arm_r 0 0 vdd vdd arm_b sky130_fd_sc_hd__buf_2
xba2 arm_b 0 0 vdd vdd arm sky130_fd_sc_hd__buf_4
xbs1 st1_r 0 0 vdd vdd st1_b sky130_fd_sc_hd__buf_2
xbs2 st1_b 0 0 vdd vdd st1 sky130_fd_sc_hd__buf_2
xbp1 sp1_r 0 0 vdd vdd sp1_b sky130_fd_sc_hd__buf_2
xbp2 sp1_b 0 0 vdd vdd sp1 sky130_fd_sc_hd__buf_2

xbias vdd 0 vbp vbpc vbn vped tdc_bias
xta vdd 0 frst arm vbp vbpc vbn vped st1 sp1 st2 sp2 tdc_ta

* stand-in for the first Vernier stage
xlst st2 0 0 vdd vdd st2_load sky130_fd_sc_hd__buf_2
xlsp sp2 0 0 vdd vdd sp2_load sky130_fd_sc_hd__buf_2

.include $ROOT/spice/tdc_ta.sp
.include $ROOT/benches/timing_options.sp

.save v(vdd) v(st2) v(sp2) v(xta.up) v(xta.dn) v(xta.v1) v(xta.v1r) v(xta.v2) v(xta.open)
.tran 1p 108n 0 5p

.control
run
meas tran supply_level find v(vdd) at=1n
let vh = 0.5 * supply_level
compose rps values 0 10 20 40 80 120 160 200 250 300 400 500
let nconv = length(rps)
let tout = vector(nconv)
let nst2 = vector(nconv)
let nsp2 = vector(nconv)

* rising edges of ST2 and SP2 for the whole run, counted per slot below
let npts = length(time)
let hist2 = v(st2) gt vh
let hisp = v(sp2) gt vh
let rst2 = (hist2[1,npts-1] - hist2[0,npts-2]) gt 0.5
let rsp2 = (hisp[1,npts-1] - hisp[0,npts-2]) gt 0.5
let tpts = time[1,npts-1]

let j = 0
while j < nconv
  let t0 = 10n + j * 8n
  let t1 = t0 + 8n + 2n * (j gt 10)
  meas tran tst2 when v(st2)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran tsp2 when v(sp2)=$&vh rise=1 from=$&t0 to=$&t1
  let tout[j] = tsp2 - tst2
  let inslot = (tpts ge t0) and (tpts lt t1)
  let nst2[j] = mean(rst2 * inslot) * length(tpts)
  let nsp2[j] = mean(rsp2 * inslot) * length(tpts)
  let j = j + 1
end

* gain of each residue against the zero-residue conversion
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 1
while k < 9
  let g = (tout[k] - tout[0]) / (rps[k] * 1e-12)
  echo "gain = $&g"
  let x = rps[k] * 1e-12
  let sx = sx + x
  let sy = sy + tout[k]
  let sxx = sxx + x * x
  let sxy = sxy + x * tout[k]
  let k = k + 1
end
while k < nconv
  let g = (tout[k] - tout[0]) / (rps[k] * 1e-12)
  echo "gain_wide = $&g"
  let k = k + 1
end
let fit = (8 * sxy - sx * sy) / (8 * sxx - sx * sx)
echo "gain_fit = $&fit"
* ST2 to SP2 at zero residue: the offset that sets the fine code of the shortest residue
let tout0_ps = tout[0] * 1e12
echo "tout0_ps = $&tout0_ps"

let emax = 0
let fmax = 0
let j = 0
while j < nconv
  if nst2[j] > emax
    let emax = nst2[j]
  end
  if nsp2[j] > fmax
    let fmax = nsp2[j]
  end
  let j = j + 1
end
echo "st2_edges = $&emax"
echo "sp2_edges = $&fmax"

* ramp slopes in the 250 ps conversion, well inside UP and the C2 ramp
let t0 = 10n + 8 * 8n
let t1 = t0 + 8n
meas tran tup when v(xta.up)=$&vh rise=1 from=$&t0 to=$&t1
meas tran tdn when v(xta.dn)=$&vh rise=1 from=$&t0 to=$&t1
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

* CPU time of this ngspice process, user plus system
shell python3 -c "import os;p=os.getppid();s=open('/proc/%d/stat'%p).read().split();p=int(s[3]) if s[1]=='(sh)' else p;s=open('/proc/%d/stat'%p).read().split();print();print('cpu_s',chr(61),'%.1f'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
