v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=SIN}
C {ipin.sym} -200 90 0 0 {name=p4 lab=FIN}
C {opin.sym} -200 120 0 0 {name=p5 lab=SOUT}
C {opin.sym} -200 150 0 0 {name=p6 lab=FOUT}
C {opin.sym} -200 180 0 0 {name=p7 lab=SOUTB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS1 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SIN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SOUTB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {slow and fast inverters alike, no min-width devices: track the ring} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNS1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=SOUTB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=SIN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPS2 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=SOUTB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=SOUT}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNS2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=SOUT}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=SOUTB}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPF1 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=FIN}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=fmid}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNF1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=fmid}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=FIN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPF2 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=fmid}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=FOUT}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNF2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=FOUT}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=fmid}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPDM0 W=1.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=SOUTB}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=dm0}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VDD}
T {gate load on the slow line sets the 40 ps step} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNDM0 W=0.82 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=dm0}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=SOUTB}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPDM1 W=1.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=SOUT}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=dm1}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNDM1 W=0.82 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=dm1}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=SOUT}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 0 400 0 0 {name=CW1
m=1
value=1.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 370 0 0 {name=l49 lab=SOUTB}
C {lab_pin.sym} 0 430 0 0 {name=l50 lab=VSS}
T {wire: also reaches the previous arbiter} 40 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 400 0 0 {name=CW2
m=1
value=0.8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 370 0 0 {name=l51 lab=SOUT}
C {lab_pin.sym} 200 430 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} 400 400 0 0 {name=CW3
m=1
value=0.4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 370 0 0 {name=l53 lab=fmid}
C {lab_pin.sym} 400 430 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 600 400 0 0 {name=CW4
m=1
value=0.8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 370 0 0 {name=l55 lab=FOUT}
C {lab_pin.sym} 600 430 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 800 400 0 0 {name=CW5
m=1
value=0.2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 370 0 0 {name=l57 lab=dm0}
C {lab_pin.sym} 800 430 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 1000 400 0 0 {name=CW6
m=1
value=0.2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 370 0 0 {name=l59 lab=dm1}
C {lab_pin.sym} 1000 430 0 0 {name=l60 lab=VSS}
