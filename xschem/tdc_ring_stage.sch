v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=RUN}
C {ipin.sym} -200 90 0 0 {name=p4 lab=RST}
C {ipin.sym} -200 120 0 0 {name=p5 lab=INP}
C {ipin.sym} -200 150 0 0 {name=p6 lab=INN}
C {opin.sym} -200 180 0 0 {name=p7 lab=OUTP}
C {opin.sym} -200 210 0 0 {name=p8 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNR W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=runb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RUN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {min: local RUN inverse} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPR W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=RUN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=runb}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPAE W=2.05 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=runb}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=pa}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {sets tau with the phase load} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPA W=2.05 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=pa}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNA W=1.03 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=na}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNAE W=1.03 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=na}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=RUN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPBE W=2.05 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=runb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPB W=2.05 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=OUTP}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNB W=1.03 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=nb}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNBE W=1.03 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=RUN}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNXP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VSS}
T {weak keeper: holds when frozen} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPXP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNXN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=OUTP}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPXN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=OUTP}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNRST W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=RST}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=VSS}
T {beats the keeper and stage drive} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNRSTD W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 620 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=VSS}
T {dummy: equal drain load on OUTN} 640 340 0 0 0.2 0.2 {}
T {twice MNR for even edges} 240 -60 0 0 0.2 0.2 {}
T {half the pfet width for even rise and fall} 840 -60 0 0 0.2 0.2 {}
T {B side: copy of the A side} 40 140 0 0 0.2 0.2 {}
T {same keeper on OUTN} 40 340 0 0 0.2 0.2 {}
T {wire loads of the cell alone, about 0.1 fF/um} -40 560 0 0 0.2 0.2 {}
T {the phase lines beyond the cell are in the ring netlist} -40 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 650 0 0 {name=CW1
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 620 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} 0 680 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 200 650 0 0 {name=CW2
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 620 0 0 {name=l67 lab=OUTN}
C {lab_pin.sym} 200 680 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 400 650 0 0 {name=CW3
m=1
value=0.25f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 620 0 0 {name=l69 lab=INP}
C {lab_pin.sym} 400 680 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 600 650 0 0 {name=CW4
m=1
value=0.25f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 620 0 0 {name=l71 lab=INN}
C {lab_pin.sym} 600 680 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 800 650 0 0 {name=CW5
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 620 0 0 {name=l73 lab=runb}
C {lab_pin.sym} 800 680 0 0 {name=l74 lab=VSS}
C {devices/capa.sym} 1000 650 0 0 {name=CW6
m=1
value=0.8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 620 0 0 {name=l75 lab=RUN}
C {lab_pin.sym} 1000 680 0 0 {name=l76 lab=VSS}
C {devices/capa.sym} 0 770 0 0 {name=CW7
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 740 0 0 {name=l77 lab=RST}
C {lab_pin.sym} 0 800 0 0 {name=l78 lab=VSS}
C {devices/capa.sym} 200 770 0 0 {name=CW8
m=1
value=0.1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 740 0 0 {name=l79 lab=pa}
C {lab_pin.sym} 200 800 0 0 {name=l80 lab=VSS}
C {devices/capa.sym} 400 770 0 0 {name=CW9
m=1
value=0.1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 740 0 0 {name=l81 lab=pb}
C {lab_pin.sym} 400 800 0 0 {name=l82 lab=VSS}
C {devices/capa.sym} 600 770 0 0 {name=CW10
m=1
value=0.1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 740 0 0 {name=l83 lab=na}
C {lab_pin.sym} 600 800 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 800 770 0 0 {name=CW11
m=1
value=0.1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 740 0 0 {name=l85 lab=nb}
C {lab_pin.sym} 800 800 0 0 {name=l86 lab=VSS}
