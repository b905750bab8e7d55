v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -920 0 0 {name=p3 lab=VBP}
C {opin.sym} -400 -880 0 0 {name=p4 lab=VBPC}
C {opin.sym} -400 -840 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 -800 0 0 {name=p6 lab=VPED}
T {beta multiplier, K = 4, 2.35 uA a branch} 240 -1000 0 0 0.2 0.2 {}
T {PMOS mirrors in W 1.04 L 1 units} 240 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -900 0 0 {name=MP1 W=1.04 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -930 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -900 0 0 {name=l2 lab=NC}
C {lab_pin.sym} 320 -870 0 0 {name=l3 lab=NC}
C {lab_pin.sym} 320 -900 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -790 0 0 {name=MP2 W=1.04 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -820 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -790 0 0 {name=l6 lab=NC}
C {lab_pin.sym} 320 -760 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 320 -790 0 0 {name=l8 lab=VDD}
T {L 2 um for output resistance} 540 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 580 -900 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 620 -870 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -900 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -790 0 0 {name=MN2a W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -820 0 0 {name=l13 lab=NC}
C {lab_pin.sym} 580 -790 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 620 -760 0 0 {name=l15 lab=NR}
C {lab_pin.sym} 620 -790 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -680 0 0 {name=MN2b W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -710 0 0 {name=l17 lab=NC}
C {lab_pin.sym} 580 -680 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 620 -650 0 0 {name=l19 lab=NR}
C {lab_pin.sym} 620 -680 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -570 0 0 {name=MN2c W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -600 0 0 {name=l21 lab=NC}
C {lab_pin.sym} 580 -570 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 620 -540 0 0 {name=l23 lab=NR}
C {lab_pin.sym} 620 -570 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -460 0 0 {name=MN2d W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -490 0 0 {name=l25 lab=NC}
C {lab_pin.sym} 580 -460 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 620 -430 0 0 {name=l27 lab=NR}
C {lab_pin.sym} 620 -460 0 0 {name=l28 lab=VSS}
T {sets the core current} 840 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -900 0 0 {name=R1 W=0.69 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -930 0 0 {name=l29 lab=NR}
C {lab_pin.sym} 900 -870 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 880 -900 0 0 {name=l31 lab=VSS}
T {start-up, off once NB rises} 1140 -1000 0 0 0.2 0.2 {}
T {leaker at W 0.55 um, because W 0.42 um falls in a model bin with negative Pclm at ss} 1140 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MS1 W=0.55 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 1180 -900 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1220 -870 0 0 {name=l34 lab=ST}
C {lab_pin.sym} 1220 -900 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -790 0 0 {name=MS2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -820 0 0 {name=l36 lab=ST}
C {lab_pin.sym} 1180 -790 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 1220 -760 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1220 -790 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -680 0 0 {name=MS3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -710 0 0 {name=l40 lab=NC}
C {lab_pin.sym} 1180 -680 0 0 {name=l41 lab=ST}
C {lab_pin.sym} 1220 -650 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 1220 -680 0 0 {name=l43 lab=VSS}
T {VBP from a source unit (1/50) held at two core units} 1440 -1000 0 0 0.2 0.2 {}
T {native follower, its VGS near 0 V keeps MPS saturated like the sources} 1440 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -900 0 0 {name=MPS W=1.04 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -930 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1480 -900 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 1520 -870 0 0 {name=l46 lab=XS}
C {lab_pin.sym} 1520 -900 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -790 0 0 {name=MNSa W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -820 0 0 {name=l48 lab=XS}
C {lab_pin.sym} 1480 -790 0 0 {name=l49 lab=NB}
C {lab_pin.sym} 1520 -760 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1520 -790 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -680 0 0 {name=MNSb W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -710 0 0 {name=l52 lab=XS}
C {lab_pin.sym} 1480 -680 0 0 {name=l53 lab=NB}
C {lab_pin.sym} 1520 -650 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1520 -680 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1500 -570 0 0 {name=MFB W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1520 -600 0 0 {name=l56 lab=FB}
C {lab_pin.sym} 1480 -570 0 0 {name=l57 lab=XS}
C {lab_pin.sym} 1520 -540 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 1520 -570 0 0 {name=l59 lab=VSS}
T {caps the follower at 16 units while the decoupling charges} 1440 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -460 0 0 {name=MPLB W=16.64 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -490 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1480 -460 0 0 {name=l61 lab=NC}
C {lab_pin.sym} 1520 -430 0 0 {name=l62 lab=FB}
C {lab_pin.sym} 1520 -460 0 0 {name=l63 lab=VDD}
T {follower bias, half a unit} 1440 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -350 0 0 {name=MSKB W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -380 0 0 {name=l64 lab=VBP}
C {lab_pin.sym} 1480 -350 0 0 {name=l65 lab=NB}
C {lab_pin.sym} 1520 -320 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1520 -350 0 0 {name=l67 lab=VSS}
T {VBPC sense device at 1.2 uA, L 5 um sets the cascode gate level} 1740 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -900 0 0 {name=MP4 W=0.42 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1780 -900 0 0 {name=l69 lab=VBPC}
C {lab_pin.sym} 1820 -870 0 0 {name=l70 lab=Y}
C {lab_pin.sym} 1820 -900 0 0 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -790 0 0 {name=MN4 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -820 0 0 {name=l72 lab=Y}
C {lab_pin.sym} 1780 -790 0 0 {name=l73 lab=NB}
C {lab_pin.sym} 1820 -760 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1820 -790 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -680 0 0 {name=MF4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -710 0 0 {name=l76 lab=FC}
C {lab_pin.sym} 1780 -680 0 0 {name=l77 lab=Y}
C {lab_pin.sym} 1820 -650 0 0 {name=l78 lab=VBPC}
C {lab_pin.sym} 1820 -680 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -570 0 0 {name=MPLC W=16.64 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -600 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 1780 -570 0 0 {name=l81 lab=NC}
C {lab_pin.sym} 1820 -540 0 0 {name=l82 lab=FC}
C {lab_pin.sym} 1820 -570 0 0 {name=l83 lab=VDD}
T {follower bias, a quarter unit} 1740 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -460 0 0 {name=MSKC W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -490 0 0 {name=l84 lab=VBPC}
C {lab_pin.sym} 1780 -460 0 0 {name=l85 lab=NB}
C {lab_pin.sym} 1820 -430 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1820 -460 0 0 {name=l87 lab=VSS}
T {comparator tail reference, one unit} 2040 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -900 0 0 {name=MP5 W=1.04 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -930 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 2080 -900 0 0 {name=l89 lab=NC}
C {lab_pin.sym} 2120 -870 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 2120 -900 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -790 0 0 {name=MN5 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -820 0 0 {name=l92 lab=VBN}
C {lab_pin.sym} 2080 -790 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 2120 -760 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2120 -790 0 0 {name=l95 lab=VSS}
T {pedestal reference, one unit through R2 for about 0.1 V} 2340 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -900 0 0 {name=MP6 W=1.04 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 2380 -900 0 0 {name=l97 lab=NC}
C {lab_pin.sym} 2420 -870 0 0 {name=l98 lab=VREF}
C {lab_pin.sym} 2420 -900 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -790 0 0 {name=MNR W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -820 0 0 {name=l100 lab=VREF}
C {lab_pin.sym} 2380 -790 0 0 {name=l101 lab=VREF}
C {lab_pin.sym} 2420 -760 0 0 {name=l102 lab=NPR}
C {lab_pin.sym} 2420 -790 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 -680 0 0 {name=R2 W=0.69 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -710 0 0 {name=l104 lab=NPR}
C {lab_pin.sym} 2400 -650 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 2380 -680 0 0 {name=l106 lab=VSS}
T {flipped follower, three units} 2640 -1000 0 0 0.2 0.2 {}
T {MNF1 near the current density of MNR} 2640 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -900 0 0 {name=MP7 W=3.12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -930 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2680 -900 0 0 {name=l108 lab=NC}
C {lab_pin.sym} 2720 -870 0 0 {name=l109 lab=XP}
C {lab_pin.sym} 2720 -900 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -790 0 0 {name=MNF1 W=2.6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -820 0 0 {name=l111 lab=XP}
C {lab_pin.sym} 2680 -790 0 0 {name=l112 lab=VREF}
C {lab_pin.sym} 2720 -760 0 0 {name=l113 lab=VPED}
C {lab_pin.sym} 2720 -790 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -680 0 0 {name=MNF2 W=4.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -710 0 0 {name=l115 lab=VPED}
C {lab_pin.sym} 2680 -680 0 0 {name=l116 lab=XP}
C {lab_pin.sym} 2720 -650 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2720 -680 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -570 0 0 {name=MNL W=0.7 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -600 0 0 {name=l119 lab=XP}
C {lab_pin.sym} 2680 -570 0 0 {name=l120 lab=XP}
C {lab_pin.sym} 2720 -540 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 2720 -570 0 0 {name=l122 lab=VSS}
T {MNF2 sinks up to six times MNL after a reset dump} 2640 -960 0 0 0.2 0.2 {}
T {damps the loop with C1 and C1R released} 2640 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -460 0 0 {name=CP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -490 0 0 {name=l123 lab=VPED}
C {lab_pin.sym} 2700 -430 0 0 {name=l124 lab=VSS}
T {decoupling to VSS, so that the followers charge it at power-up} 2940 -1000 0 0 0.2 0.2 {}
T {about 70 pF each, so that the sources switching on move VBP and VBPC by under 1 mV} 2940 -980 0 0 0.2 0.2 {}
T {L 4 um keeps the channel resistance low against the ARM edge} 2940 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -900 0 0 {name=MCP W=10 L=4 nf=1 mult=260 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -930 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2980 -900 0 0 {name=l126 lab=VBP}
C {lab_pin.sym} 3020 -870 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3020 -900 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -790 0 0 {name=MCPC W=10 L=4 nf=1 mult=280 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -820 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 2980 -790 0 0 {name=l130 lab=VBPC}
C {lab_pin.sym} 3020 -760 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 3020 -790 0 0 {name=l132 lab=VSS}
T {against the comparator enable kicks} 2940 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -680 0 0 {name=MCN W=10 L=4 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -710 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 2980 -680 0 0 {name=l134 lab=VBN}
C {lab_pin.sym} 3020 -650 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3020 -680 0 0 {name=l136 lab=VSS}
T {wire loads until the cell is drawn} 3240 -1000 0 0 0.2 0.2 {}
T {VBP and VBPC run across the decoupling array, about 100 um each} 3240 -980 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 -900 0 0 {name=CW1
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3300 -930 0 0 {name=l137 lab=VBP}
C {lab_pin.sym} 3300 -870 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 3400 -900 0 0 {name=CW2
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3400 -930 0 0 {name=l139 lab=VBPC}
C {lab_pin.sym} 3400 -870 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 3500 -900 0 0 {name=CW3
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3500 -930 0 0 {name=l141 lab=VBN}
C {lab_pin.sym} 3500 -870 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 3600 -900 0 0 {name=CW4
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3600 -930 0 0 {name=l143 lab=VPED}
C {lab_pin.sym} 3600 -870 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 3700 -900 0 0 {name=CW5
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3700 -930 0 0 {name=l145 lab=NC}
C {lab_pin.sym} 3700 -870 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 3800 -900 0 0 {name=CW6
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3800 -930 0 0 {name=l147 lab=NB}
C {lab_pin.sym} 3800 -870 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 3900 -900 0 0 {name=CW7
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3900 -930 0 0 {name=l149 lab=NR}
C {lab_pin.sym} 3900 -870 0 0 {name=l150 lab=VSS}
C {devices/capa.sym} 4000 -900 0 0 {name=CW8
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4000 -930 0 0 {name=l151 lab=ST}
C {lab_pin.sym} 4000 -870 0 0 {name=l152 lab=VSS}
C {devices/capa.sym} 3300 -790 0 0 {name=CW9
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3300 -820 0 0 {name=l153 lab=XS}
C {lab_pin.sym} 3300 -760 0 0 {name=l154 lab=VSS}
C {devices/capa.sym} 3400 -790 0 0 {name=CW10
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3400 -820 0 0 {name=l155 lab=FB}
C {lab_pin.sym} 3400 -760 0 0 {name=l156 lab=VSS}
C {devices/capa.sym} 3500 -790 0 0 {name=CW11
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3500 -820 0 0 {name=l157 lab=Y}
C {lab_pin.sym} 3500 -760 0 0 {name=l158 lab=VSS}
C {devices/capa.sym} 3600 -790 0 0 {name=CW12
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3600 -820 0 0 {name=l159 lab=FC}
C {lab_pin.sym} 3600 -760 0 0 {name=l160 lab=VSS}
C {devices/capa.sym} 3700 -790 0 0 {name=CW13
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3700 -820 0 0 {name=l161 lab=VREF}
C {lab_pin.sym} 3700 -760 0 0 {name=l162 lab=VSS}
C {devices/capa.sym} 3800 -790 0 0 {name=CW14
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3800 -820 0 0 {name=l163 lab=NPR}
C {lab_pin.sym} 3800 -760 0 0 {name=l164 lab=VSS}
C {devices/capa.sym} 3900 -790 0 0 {name=CW15
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3900 -820 0 0 {name=l165 lab=XP}
C {lab_pin.sym} 3900 -760 0 0 {name=l166 lab=VSS}
