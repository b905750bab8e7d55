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
T {1/50 of a source: 4 uA a branch} 240 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -900 0 0 {name=MP1 W=1.04 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -870 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 280 -900 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 320 -930 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -900 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -790 0 0 {name=MP2 W=1.04 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -760 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 280 -790 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 320 -820 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -790 0 0 {name=l8 lab=VDD}
T {beta multiplier core, K = 4} 540 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 580 -900 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 620 -870 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -900 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -790 0 0 {name=MN2a W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -820 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 580 -790 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 620 -760 0 0 {name=l15 lab=NR}
C {lab_pin.sym} 620 -790 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -680 0 0 {name=MN2b W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -710 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 580 -680 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 620 -650 0 0 {name=l19 lab=NR}
C {lab_pin.sym} 620 -680 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -570 0 0 {name=MN2c W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -600 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 580 -570 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 620 -540 0 0 {name=l23 lab=NR}
C {lab_pin.sym} 620 -570 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -460 0 0 {name=MN2d W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -490 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 580 -460 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 620 -430 0 0 {name=l27 lab=NR}
C {lab_pin.sym} 620 -460 0 0 {name=l28 lab=VSS}
T {sets the branch current} 840 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -900 0 0 {name=R1 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -930 0 0 {name=l29 lab=NR}
C {lab_pin.sym} 900 -870 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 880 -900 0 0 {name=l31 lab=VSS}
T {start-up, off once NB rises} 1140 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -870 0 0 {name=l32 lab=ST}
C {lab_pin.sym} 1180 -900 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1220 -930 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1220 -900 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -790 0 0 {name=MS2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -820 0 0 {name=l36 lab=ST}
C {lab_pin.sym} 1180 -790 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 1220 -760 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1220 -790 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -680 0 0 {name=MS3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -710 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 1180 -680 0 0 {name=l41 lab=ST}
C {lab_pin.sym} 1220 -650 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 1220 -680 0 0 {name=l43 lab=VSS}
T {wide-swing cascode gate} 1440 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -900 0 0 {name=MN4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -930 0 0 {name=l44 lab=VBPC}
C {lab_pin.sym} 1480 -900 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 1520 -870 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1520 -900 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -790 0 0 {name=MP4 W=0.42 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -760 0 0 {name=l48 lab=VBPC}
C {lab_pin.sym} 1480 -790 0 0 {name=l49 lab=VBPC}
C {lab_pin.sym} 1520 -820 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1520 -790 0 0 {name=l51 lab=VDD}
T {comparator tail reference} 1740 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -900 0 0 {name=MP5 W=1.04 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -870 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 1780 -900 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 1820 -930 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1820 -900 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -790 0 0 {name=MN5 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -820 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 1780 -790 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 1820 -760 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1820 -790 0 0 {name=l59 lab=VSS}
T {pedestal, 4 uA into R2} 2040 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -900 0 0 {name=MP6 W=1.04 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -870 0 0 {name=l60 lab=VPED}
C {lab_pin.sym} 2080 -900 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 2120 -930 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 2120 -900 0 0 {name=l63 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 2100 -790 0 0 {name=R2 W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -820 0 0 {name=l64 lab=VPED}
C {lab_pin.sym} 2100 -760 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2080 -790 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -680 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -710 0 0 {name=l67 lab=VPED}
C {lab_pin.sym} 2100 -650 0 0 {name=l68 lab=VSS}
T {holds VPED while C1, C1R discharge} 2040 -610 0 0 0.2 0.2 {}
T {bias line decoupling} 2340 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -900 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -930 0 0 {name=l69 lab=VBPC}
C {lab_pin.sym} 2400 -870 0 0 {name=l70 lab=VDD}
