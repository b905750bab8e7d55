v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 90 0 0 {name=p4 lab=D}
C {ipin.sym} -200 120 0 0 {name=p5 lab=DB}
C {opin.sym} -200 150 0 0 {name=p6 lab=Q}
C {opin.sym} -200 180 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNT W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {tail straight from CLK: no clock buffer delay} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNI1 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {input pair} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNI2 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=DB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNL1 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=o1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=o2}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {latch pair} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNL2 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=o2}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=o1}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPL1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=o2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=o1}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPL2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=o2}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPC1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=o1}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
T {precharge while CLK low, small clock load} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPC2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=o2}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPQ W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=o1}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=Q}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VDD}
T {output inverters: Q and QB low during precharge} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNQ W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPQB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=o2}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=QB}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNQB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=QB}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=o2}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} 200 400 0 0 {name=CW1
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 370 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 200 430 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 400 400 0 0 {name=CW2
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 370 0 0 {name=l55 lab=x1}
C {lab_pin.sym} 400 430 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 600 400 0 0 {name=CW3
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 370 0 0 {name=l57 lab=x2}
C {lab_pin.sym} 600 430 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 800 400 0 0 {name=CW4
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 370 0 0 {name=l59 lab=o1}
C {lab_pin.sym} 800 430 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 1000 400 0 0 {name=CW5
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 370 0 0 {name=l61 lab=o2}
C {lab_pin.sym} 1000 430 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 0 600 0 0 {name=CW6
m=1
value=1.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 0 630 0 0 {name=l64 lab=VSS}
T {wire to the reader} 40 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 600 0 0 {name=CW7
m=1
value=1.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 570 0 0 {name=l65 lab=QB}
C {lab_pin.sym} 200 630 0 0 {name=l66 lab=VSS}
T {tail bypass, always on: once the ring turns an input off after CLK, its latch half still reaches the tail} 1200 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l101 lab=x1}
C {lab_pin.sym} 1180 0 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l103 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNR2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l105 lab=x2}
C {lab_pin.sym} 1380 0 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=l107 lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l108 lab=VSS}
T {STOP sampler: the arbiter's latch with its sources precharged as well} 40 -160 0 0 0.3 0.3 {}
T {source precharge while CLK low: the ring's edges couple into x1 and x2 between clocks, and without a reset the charge they left shifted the decision by about 100 ps between samplers; minimum size, as the output precharge} 1200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPX1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l202 lab=CLK}
C {lab_pin.sym} 1220 230 0 0 {name=l203 lab=x1}
C {lab_pin.sym} 1220 200 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPX2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l206 lab=CLK}
C {lab_pin.sym} 1420 230 0 0 {name=l207 lab=x2}
C {lab_pin.sym} 1420 200 0 0 {name=l208 lab=VDD}
