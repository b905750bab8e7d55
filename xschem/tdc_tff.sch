v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=RST}
C {ipin.sym} -200 90 0 0 {name=p4 lab=CLK}
C {opin.sym} -200 120 0 0 {name=p5 lab=Q}
C {opin.sym} -200 150 0 0 {name=p6 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {one min input on CLK} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPC1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=clkb}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=clki}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPC2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=clki}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNRS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=rstb}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=RST}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPRS W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=rstb}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNT1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {master open while CLK low} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPT1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=clki}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=a}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNMA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=b}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=a}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=nm}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
T {reset sets b high} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNMB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=nm}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPMA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=a}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=b}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPMB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=b}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNMF W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=af}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=b}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
T {weak feedback} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPMF W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=b}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=af}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNT2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=a}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=clki}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=af}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPT2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=af}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 620 430 0 0 {name=l63 lab=a}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNT3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l65 lab=c}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=clki}
C {lab_pin.sym} 820 430 0 0 {name=l67 lab=b}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=VSS}
T {slave open while CLK high} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPT3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l69 lab=b}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} 1020 430 0 0 {name=l71 lab=c}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPNQA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=c}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=pnq}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VDD}
T {Q low while RST high} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPNQB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l77 lab=pnq}
C {lab_pin.sym} 180 600 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 220 630 0 0 {name=l79 lab=Q}
C {lab_pin.sym} 220 600 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNNQA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=c}
C {lab_pin.sym} 420 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNNQB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 580 600 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 620 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNQB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 820 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPQB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 1020 630 0 0 {name=l95 lab=QB}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNT4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=c}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=clkb}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=QB}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPT4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l101 lab=QB}
C {lab_pin.sym} 180 800 0 0 {name=l102 lab=clki}
C {lab_pin.sym} 220 830 0 0 {name=l103 lab=c}
C {lab_pin.sym} 220 800 0 0 {name=l104 lab=VDD}
T {clock and reset inverters: pfet twice the nfet} 240 -60 0 0 0.2 0.2 {}
T {second clock phase} 440 -60 0 0 0.2 0.2 {}
T {local RST inverse} 840 -60 0 0 0.2 0.2 {}
T {min transmission gate} 240 140 0 0 0.2 0.2 {}
T {NAND of a and rstb, min devices} 840 140 0 0 0.2 0.2 {}
T {L 0.3 um: the master input wins} 240 340 0 0 0.2 0.2 {}
T {feedback gate of the master} 440 340 0 0 0.2 0.2 {}
T {NOR of c and RST, series pfets at twice the width} 240 540 0 0 0.2 0.2 {}
T {QB clocks the next bit} 840 540 0 0 0.2 0.2 {}
T {slave feedback gate} 40 740 0 0 0.2 0.2 {}
T {wire loads of the cell alone, about 0.1 fF/um} -40 960 0 0 0.2 0.2 {}
T {CLK wire is in the phase line estimate of the ring netlist} -40 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1050 0 0 {name=CW1
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1020 0 0 {name=l105 lab=clkb}
C {lab_pin.sym} 0 1080 0 0 {name=l106 lab=VSS}
C {devices/capa.sym} 200 1050 0 0 {name=CW2
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 1020 0 0 {name=l107 lab=clki}
C {lab_pin.sym} 200 1080 0 0 {name=l108 lab=VSS}
C {devices/capa.sym} 400 1050 0 0 {name=CW3
m=1
value=0.4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 1020 0 0 {name=l109 lab=rstb}
C {lab_pin.sym} 400 1080 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 600 1050 0 0 {name=CW4
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 1020 0 0 {name=l111 lab=a}
C {lab_pin.sym} 600 1080 0 0 {name=l112 lab=VSS}
C {devices/capa.sym} 800 1050 0 0 {name=CW5
m=1
value=0.4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 1020 0 0 {name=l113 lab=b}
C {lab_pin.sym} 800 1080 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 1000 1050 0 0 {name=CW6
m=1
value=0.2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 1020 0 0 {name=l115 lab=af}
C {lab_pin.sym} 1000 1080 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 0 1170 0 0 {name=CW7
m=1
value=0.4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1140 0 0 {name=l117 lab=c}
C {lab_pin.sym} 0 1200 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 200 1170 0 0 {name=CW8
m=1
value=0.1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 1140 0 0 {name=l119 lab=nm}
C {lab_pin.sym} 200 1200 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 400 1170 0 0 {name=CW9
m=1
value=0.1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 1140 0 0 {name=l121 lab=pnq}
C {lab_pin.sym} 400 1200 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 600 1170 0 0 {name=CW10
m=1
value=0.8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 1140 0 0 {name=l123 lab=Q}
C {lab_pin.sym} 600 1200 0 0 {name=l124 lab=VSS}
C {devices/capa.sym} 800 1170 0 0 {name=CW11
m=1
value=0.8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 1140 0 0 {name=l125 lab=QB}
C {lab_pin.sym} 800 1200 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 1000 1170 0 0 {name=CW12
m=1
value=0.4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 1140 0 0 {name=l127 lab=RST}
C {lab_pin.sym} 1000 1200 0 0 {name=l128 lab=VSS}
