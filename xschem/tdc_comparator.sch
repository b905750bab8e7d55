v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -880 0 0 {name=p4 lab=PASS}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=INP}
C {ipin.sym} -400 -760 0 0 {name=p7 lab=INN}
C {opin.sym} -400 -720 0 0 {name=p8 lab=OUT}
T {enable gates the tail bias} 240 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=MPE1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -870 0 0 {name=l1 lab=enb}
C {lab_pin.sym} 280 -900 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 320 -930 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -900 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -790 0 0 {name=MNE1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -820 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 -790 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 -760 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -790 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -680 0 0 {name=MNG W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -710 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 280 -680 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 320 -650 0 0 {name=l11 lab=vbi}
C {lab_pin.sym} 320 -680 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -570 0 0 {name=MPG W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -540 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 280 -570 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 320 -600 0 0 {name=l15 lab=vbi}
C {lab_pin.sym} 320 -570 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -460 0 0 {name=MNO W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -490 0 0 {name=l17 lab=vbi}
C {lab_pin.sym} 280 -460 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 320 -430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -460 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=MPO W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -320 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 280 -350 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 320 -380 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 320 -350 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=MPO2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l25 lab=vcp}
C {lab_pin.sym} 280 -240 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 320 -270 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 320 -240 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -130 0 0 {name=MNO2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -160 0 0 {name=l29 lab=vcn}
C {lab_pin.sym} 280 -130 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 320 -100 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 -130 0 0 {name=l32 lab=VSS}
T {PMOS source and cascode references} 540 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=MNB W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 580 -900 0 0 {name=l34 lab=vbi}
C {lab_pin.sym} 620 -870 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -900 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -790 0 0 {name=MPB W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -760 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 580 -790 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 620 -820 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 620 -790 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -680 0 0 {name=MNP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -710 0 0 {name=l41 lab=vcp}
C {lab_pin.sym} 580 -680 0 0 {name=l42 lab=vbi}
C {lab_pin.sym} 620 -650 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 -680 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -570 0 0 {name=MPCD W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -540 0 0 {name=l45 lab=vcp}
C {lab_pin.sym} 580 -570 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 620 -600 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 620 -570 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -460 0 0 {name=MPN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l49 lab=vcn}
C {lab_pin.sym} 580 -460 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 620 -490 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 620 -460 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=MNCD W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l53 lab=vcn}
C {lab_pin.sym} 580 -350 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 620 -320 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 -350 0 0 {name=l56 lab=VSS}
T {PMOS pair covers 0 to 0.7 V} 840 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -900 0 0 {name=MPT W=7.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -870 0 0 {name=l57 lab=tp}
C {lab_pin.sym} 880 -900 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 920 -930 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 920 -900 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -790 0 0 {name=MP1 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -760 0 0 {name=l61 lab=f1}
C {lab_pin.sym} 880 -790 0 0 {name=l62 lab=INP}
C {lab_pin.sym} 920 -820 0 0 {name=l63 lab=tp}
C {lab_pin.sym} 920 -790 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -680 0 0 {name=MP2 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -650 0 0 {name=l65 lab=f2}
C {lab_pin.sym} 880 -680 0 0 {name=l66 lab=INN}
C {lab_pin.sym} 920 -710 0 0 {name=l67 lab=tp}
C {lab_pin.sym} 920 -680 0 0 {name=l68 lab=VDD}
T {NMOS pair for the top of the range} 1140 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -900 0 0 {name=MNT W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=l69 lab=tn}
C {lab_pin.sym} 1180 -900 0 0 {name=l70 lab=vbi}
C {lab_pin.sym} 1220 -870 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 -900 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -790 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -820 0 0 {name=l73 lab=g1}
C {lab_pin.sym} 1180 -790 0 0 {name=l74 lab=INP}
C {lab_pin.sym} 1220 -760 0 0 {name=l75 lab=tn}
C {lab_pin.sym} 1220 -790 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -680 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -710 0 0 {name=l77 lab=g2}
C {lab_pin.sym} 1180 -680 0 0 {name=l78 lab=INN}
C {lab_pin.sym} 1220 -650 0 0 {name=l79 lab=tn}
C {lab_pin.sym} 1220 -680 0 0 {name=l80 lab=VSS}
T {folded cascode sums both pairs} 1440 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -900 0 0 {name=MPS1 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -870 0 0 {name=l81 lab=g1}
C {lab_pin.sym} 1480 -900 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 1520 -930 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1520 -900 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -790 0 0 {name=MPS2 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -760 0 0 {name=l85 lab=g2}
C {lab_pin.sym} 1480 -790 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 1520 -820 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1520 -790 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -680 0 0 {name=MPC1 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -650 0 0 {name=l89 lab=o1}
C {lab_pin.sym} 1480 -680 0 0 {name=l90 lab=vcp}
C {lab_pin.sym} 1520 -710 0 0 {name=l91 lab=g1}
C {lab_pin.sym} 1520 -680 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -570 0 0 {name=MPC2 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -540 0 0 {name=l93 lab=o2}
C {lab_pin.sym} 1480 -570 0 0 {name=l94 lab=vcp}
C {lab_pin.sym} 1520 -600 0 0 {name=l95 lab=g2}
C {lab_pin.sym} 1520 -570 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -460 0 0 {name=MNC1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -490 0 0 {name=l97 lab=o1}
C {lab_pin.sym} 1480 -460 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 1520 -430 0 0 {name=l99 lab=f1}
C {lab_pin.sym} 1520 -460 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -350 0 0 {name=MNC2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -380 0 0 {name=l101 lab=o2}
C {lab_pin.sym} 1480 -350 0 0 {name=l102 lab=vcn}
C {lab_pin.sym} 1520 -320 0 0 {name=l103 lab=f2}
C {lab_pin.sym} 1520 -350 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=MNS1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 0 {name=l105 lab=f1}
C {lab_pin.sym} 1480 -240 0 0 {name=l106 lab=o1}
C {lab_pin.sym} 1520 -210 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1520 -240 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -130 0 0 {name=MNS2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -160 0 0 {name=l109 lab=f2}
C {lab_pin.sym} 1480 -130 0 0 {name=l110 lab=o1}
C {lab_pin.sym} 1520 -100 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 -130 0 0 {name=l112 lab=VSS}
T {inverter with resistive feedback} 1740 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -900 0 0 {name=MPA1 W=0.7 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -870 0 0 {name=l113 lab=d}
C {lab_pin.sym} 1780 -900 0 0 {name=l114 lab=o2}
C {lab_pin.sym} 1820 -930 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1820 -900 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -790 0 0 {name=MNA1 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -820 0 0 {name=l117 lab=d}
C {lab_pin.sym} 1780 -790 0 0 {name=l118 lab=o2}
C {lab_pin.sym} 1820 -760 0 0 {name=l119 lab=a1s}
C {lab_pin.sym} 1820 -790 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -680 0 0 {name=MNF W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -710 0 0 {name=l121 lab=a1s}
C {lab_pin.sym} 1780 -680 0 0 {name=l122 lab=EN}
C {lab_pin.sym} 1820 -650 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1820 -680 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -570 0 0 {name=RF W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -600 0 0 {name=l125 lab=d}
C {lab_pin.sym} 1800 -540 0 0 {name=l126 lab=o2}
C {lab_pin.sym} 1780 -570 0 0 {name=l127 lab=VSS}
T {holds o2 near the trip point} 1740 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -410 0 0 {name=MPC0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 0 {name=l128 lab=o2}
C {lab_pin.sym} 1780 -410 0 0 {name=l129 lab=EN}
C {lab_pin.sym} 1820 -440 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 1820 -410 0 0 {name=l131 lab=VDD}
T {disabled: o2 and d high, no current in RF} 1740 -340 0 0 0.2 0.2 {}
T {gain stages and PASS gate} 2040 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -900 0 0 {name=MPA2 W=0.7 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -870 0 0 {name=l132 lab=g}
C {lab_pin.sym} 2080 -900 0 0 {name=l133 lab=d}
C {lab_pin.sym} 2120 -930 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 2120 -900 0 0 {name=l135 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -790 0 0 {name=MNA2 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -820 0 0 {name=l136 lab=g}
C {lab_pin.sym} 2080 -790 0 0 {name=l137 lab=d}
C {lab_pin.sym} 2120 -760 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 2120 -790 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -680 0 0 {name=MPP1a W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -650 0 0 {name=l140 lab=k}
C {lab_pin.sym} 2080 -680 0 0 {name=l141 lab=g}
C {lab_pin.sym} 2120 -710 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 2120 -680 0 0 {name=l143 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -570 0 0 {name=MPP1b W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -540 0 0 {name=l144 lab=k}
C {lab_pin.sym} 2080 -570 0 0 {name=l145 lab=PASS}
C {lab_pin.sym} 2120 -600 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 2120 -570 0 0 {name=l147 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -460 0 0 {name=MNP1a W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -490 0 0 {name=l148 lab=k}
C {lab_pin.sym} 2080 -460 0 0 {name=l149 lab=g}
C {lab_pin.sym} 2120 -430 0 0 {name=l150 lab=n_p1}
C {lab_pin.sym} 2120 -460 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -350 0 0 {name=MNP1b W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -380 0 0 {name=l152 lab=n_p1}
C {lab_pin.sym} 2080 -350 0 0 {name=l153 lab=PASS}
C {lab_pin.sym} 2120 -320 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 2120 -350 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -240 0 0 {name=MPP2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -210 0 0 {name=l156 lab=OUT}
C {lab_pin.sym} 2080 -240 0 0 {name=l157 lab=k}
C {lab_pin.sym} 2120 -270 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 2120 -240 0 0 {name=l159 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -130 0 0 {name=MNP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -160 0 0 {name=l160 lab=OUT}
C {lab_pin.sym} 2080 -130 0 0 {name=l161 lab=k}
C {lab_pin.sym} 2120 -100 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 2120 -130 0 0 {name=l163 lab=VSS}
