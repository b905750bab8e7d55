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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS1E W=1.86 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ps1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {ring inverter copy: delays track} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPS1 W=1.86 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ps1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=SIN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=smid}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNS1 W=0.93 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=smid}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=SIN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=ns1}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNS1E W=0.93 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ns1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPS2E W=1.86 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=ps2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPS2 W=1.86 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=ps2}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=smid}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=SOUT}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNS2 W=0.93 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=SOUT}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=smid}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=ns2}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNS2E W=0.93 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=ns2}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNST W=0.42 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=SOUTB}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=smid}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
T {long: SOUTB falls after SOUT rises} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPST W=0.42 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=smid}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=SOUTB}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPF1E W=1.86 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=pf1}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPF1 W=1.86 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=pf1}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=FIN}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=fmid}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNF1 W=0.93 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=fmid}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=FIN}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=nf1}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNF1E W=0.93 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=nf1}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPF2E W=1.86 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=pf2}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPF2 W=1.86 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l61 lab=pf2}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=fmid}
C {lab_pin.sym} 620 430 0 0 {name=l63 lab=FOUT}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNF2 W=0.93 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l65 lab=FOUT}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=fmid}
C {lab_pin.sym} 820 430 0 0 {name=l67 lab=nf2}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNF2E W=0.93 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l69 lab=nf2}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1020 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNFT W=0.42 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=fdb}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=fmid}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VSS}
T {dummy splitter and DB input} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPFT W=0.42 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l77 lab=fmid}
C {lab_pin.sym} 180 600 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 220 630 0 0 {name=l79 lab=fdb}
C {lab_pin.sym} 220 600 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNFD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l81 lab=dfd}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=fdb}
C {lab_pin.sym} 420 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPFD W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l86 lab=fdb}
C {lab_pin.sym} 620 630 0 0 {name=l87 lab=dfd}
C {lab_pin.sym} 620 600 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNDM0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l89 lab=dm0}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=smid}
C {lab_pin.sym} 820 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=VSS}
T {extra load sets t_s - t_f} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPDM0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=smid}
C {lab_pin.sym} 1020 630 0 0 {name=l95 lab=dm0}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNDM1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=dm1}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=smid}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPDM1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 180 800 0 0 {name=l102 lab=smid}
C {lab_pin.sym} 220 830 0 0 {name=l103 lab=dm1}
C {lab_pin.sym} 220 800 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNDO0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l105 lab=do0}
C {lab_pin.sym} 380 800 0 0 {name=l106 lab=SOUT}
C {lab_pin.sym} 420 830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPDO0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l110 lab=SOUT}
C {lab_pin.sym} 620 830 0 0 {name=l111 lab=do0}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=VDD}
