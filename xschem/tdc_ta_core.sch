v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=FRST}
C {ipin.sym} -400 -940 0 0 {name=p3a lab=ARM}
C {ipin.sym} -400 -880 0 0 {name=p4 lab=VBP}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=VBPC}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=VPED}
C {ipin.sym} -400 -760 0 0 {name=p7 lab=UP}
C {ipin.sym} -400 -720 0 0 {name=p8 lab=UPB}
C {ipin.sym} -400 -680 0 0 {name=p9 lab=DN}
C {ipin.sym} -400 -640 0 0 {name=p10 lab=DNB}
C {opin.sym} -400 -600 0 0 {name=p11 lab=V1}
C {opin.sym} -400 -560 0 0 {name=p12 lab=V1R}
C {opin.sym} -400 -520 0 0 {name=p13 lab=V2}
T {WL 52 um2, each finger its own} 240 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -900 0 0 {name=MS1a W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -870 0 0 {name=l1 lab=S1}
C {lab_pin.sym} 280 -900 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 320 -930 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -900 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -790 0 0 {name=MS1b W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -760 0 0 {name=l5 lab=S1}
C {lab_pin.sym} 280 -790 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 320 -820 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -790 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -680 0 0 {name=MS1c W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -650 0 0 {name=l9 lab=S1}
C {lab_pin.sym} 280 -680 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 320 -710 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -680 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -570 0 0 {name=MS1d W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -540 0 0 {name=l13 lab=S1}
C {lab_pin.sym} 280 -570 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 320 -600 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -570 0 0 {name=l16 lab=VDD}
T {cascode and steering pair} 540 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -900 0 0 {name=MC1 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -870 0 0 {name=l17 lab=X1}
C {lab_pin.sym} 580 -900 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 620 -930 0 0 {name=l19 lab=S1}
C {lab_pin.sym} 620 -900 0 0 {name=l20 lab=VDD}
T {switch stays saturated below |Vt|} 540 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -740 0 0 {name=MW1 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -710 0 0 {name=l21 lab=V1}
C {lab_pin.sym} 580 -740 0 0 {name=l22 lab=UPB}
C {lab_pin.sym} 620 -770 0 0 {name=l23 lab=X1}
C {lab_pin.sym} 620 -740 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -630 0 0 {name=MK1 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -600 0 0 {name=l25 lab=K1}
C {lab_pin.sym} 580 -630 0 0 {name=l26 lab=UP}
C {lab_pin.sym} 620 -660 0 0 {name=l27 lab=X1}
C {lab_pin.sym} 620 -630 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -520 0 0 {name=MR1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -550 0 0 {name=l29 lab=V1}
C {lab_pin.sym} 580 -520 0 0 {name=l30 lab=FRST}
C {lab_pin.sym} 620 -490 0 0 {name=l31 lab=VPED}
C {lab_pin.sym} 620 -520 0 0 {name=l32 lab=VSS}
T {2 x 100 fF} 840 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -900 0 0 {name=C11 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -930 0 0 {name=l33 lab=V1}
C {lab_pin.sym} 900 -870 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -790 0 0 {name=C12 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -820 0 0 {name=l35 lab=V1}
C {lab_pin.sym} 900 -760 0 0 {name=l36 lab=VSS}
T {WL 52 um2, each finger its own} 1140 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -900 0 0 {name=MS2a W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -870 0 0 {name=l37 lab=S2}
C {lab_pin.sym} 1180 -900 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1220 -930 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1220 -900 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -790 0 0 {name=MS2b W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -760 0 0 {name=l41 lab=S2}
C {lab_pin.sym} 1180 -790 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1220 -820 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 -790 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -680 0 0 {name=MS2c W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -650 0 0 {name=l45 lab=S2}
C {lab_pin.sym} 1180 -680 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1220 -710 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 -680 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -570 0 0 {name=MS2d W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -540 0 0 {name=l49 lab=S2}
C {lab_pin.sym} 1180 -570 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1220 -600 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 -570 0 0 {name=l52 lab=VDD}
T {cascode and steering pair} 1440 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -900 0 0 {name=MC2 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -870 0 0 {name=l53 lab=X2}
C {lab_pin.sym} 1480 -900 0 0 {name=l54 lab=VBPC}
C {lab_pin.sym} 1520 -930 0 0 {name=l55 lab=S2}
C {lab_pin.sym} 1520 -900 0 0 {name=l56 lab=VDD}
T {switch stays saturated below |Vt|} 1440 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -740 0 0 {name=MW2 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -710 0 0 {name=l57 lab=V1R}
C {lab_pin.sym} 1480 -740 0 0 {name=l58 lab=DNB}
C {lab_pin.sym} 1520 -770 0 0 {name=l59 lab=X2}
C {lab_pin.sym} 1520 -740 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -630 0 0 {name=MK2 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -600 0 0 {name=l61 lab=K2}
C {lab_pin.sym} 1480 -630 0 0 {name=l62 lab=DN}
C {lab_pin.sym} 1520 -660 0 0 {name=l63 lab=X2}
C {lab_pin.sym} 1520 -630 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -520 0 0 {name=MR2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -550 0 0 {name=l65 lab=V1R}
C {lab_pin.sym} 1480 -520 0 0 {name=l66 lab=FRST}
C {lab_pin.sym} 1520 -490 0 0 {name=l67 lab=VPED}
C {lab_pin.sym} 1520 -520 0 0 {name=l68 lab=VSS}
T {2 x 100 fF} 1740 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -900 0 0 {name=C21 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -930 0 0 {name=l69 lab=V1R}
C {lab_pin.sym} 1800 -870 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -790 0 0 {name=C22 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -820 0 0 {name=l71 lab=V1R}
C {lab_pin.sym} 1800 -760 0 0 {name=l72 lab=VSS}
T {WL 52 um2, each finger its own} 2040 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -900 0 0 {name=MS3a W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -870 0 0 {name=l73 lab=S3}
C {lab_pin.sym} 2080 -900 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 2120 -930 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2120 -900 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -790 0 0 {name=MS3b W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -760 0 0 {name=l77 lab=S3}
C {lab_pin.sym} 2080 -790 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 2120 -820 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2120 -790 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -680 0 0 {name=MS3c W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -650 0 0 {name=l81 lab=S3}
C {lab_pin.sym} 2080 -680 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 2120 -710 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 2120 -680 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -570 0 0 {name=MS3d W=13 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -540 0 0 {name=l85 lab=S3}
C {lab_pin.sym} 2080 -570 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 2120 -600 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 2120 -570 0 0 {name=l88 lab=VDD}
T {cascode and steering pair} 2340 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -900 0 0 {name=MC3 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -870 0 0 {name=l89 lab=X3}
C {lab_pin.sym} 2380 -900 0 0 {name=l90 lab=VBPC}
C {lab_pin.sym} 2420 -930 0 0 {name=l91 lab=S3}
C {lab_pin.sym} 2420 -900 0 0 {name=l92 lab=VDD}
T {switch stays saturated below |Vt|} 2340 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -740 0 0 {name=MW3 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -710 0 0 {name=l93 lab=V2}
C {lab_pin.sym} 2380 -740 0 0 {name=l94 lab=RUNB}
C {lab_pin.sym} 2420 -770 0 0 {name=l95 lab=X3}
C {lab_pin.sym} 2420 -740 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -630 0 0 {name=MK3 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -600 0 0 {name=l97 lab=K3}
C {lab_pin.sym} 2380 -630 0 0 {name=l98 lab=RUN}
C {lab_pin.sym} 2420 -660 0 0 {name=l99 lab=X3}
C {lab_pin.sym} 2420 -630 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -520 0 0 {name=MR3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -550 0 0 {name=l101 lab=V2}
C {lab_pin.sym} 2380 -520 0 0 {name=l102 lab=FRST}
C {lab_pin.sym} 2420 -490 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 -520 0 0 {name=l104 lab=VSS}
T {8 x 100 fF} 2640 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -900 0 0 {name=C31 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -930 0 0 {name=l105 lab=V2}
C {lab_pin.sym} 2700 -870 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -790 0 0 {name=C32 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -820 0 0 {name=l107 lab=V2}
C {lab_pin.sym} 2700 -760 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -680 0 0 {name=C33 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -710 0 0 {name=l109 lab=V2}
C {lab_pin.sym} 2700 -650 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -570 0 0 {name=C34 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -600 0 0 {name=l111 lab=V2}
C {lab_pin.sym} 2700 -540 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -460 0 0 {name=C35 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -490 0 0 {name=l113 lab=V2}
C {lab_pin.sym} 2700 -430 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -350 0 0 {name=C36 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -380 0 0 {name=l115 lab=V2}
C {lab_pin.sym} 2700 -320 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -240 0 0 {name=C37 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -270 0 0 {name=l117 lab=V2}
C {lab_pin.sym} 2700 -210 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -130 0 0 {name=C38 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -160 0 0 {name=l119 lab=V2}
C {lab_pin.sym} 2700 -100 0 0 {name=l120 lab=VSS}
T {C2 keeps running after DN falls} 2940 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -900 0 0 {name=MPRL1a W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -870 0 0 {name=l121 lab=p_rl10}
C {lab_pin.sym} 2980 -900 0 0 {name=l122 lab=FRST}
C {lab_pin.sym} 3020 -930 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 3020 -900 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -790 0 0 {name=MPRL1b W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -760 0 0 {name=l125 lab=rq}
C {lab_pin.sym} 2980 -790 0 0 {name=l126 lab=rqb}
C {lab_pin.sym} 3020 -820 0 0 {name=l127 lab=p_rl10}
C {lab_pin.sym} 3020 -790 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -680 0 0 {name=MNRL1a W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -710 0 0 {name=l129 lab=rq}
C {lab_pin.sym} 2980 -680 0 0 {name=l130 lab=FRST}
C {lab_pin.sym} 3020 -650 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 3020 -680 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -570 0 0 {name=MNRL1b W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -600 0 0 {name=l133 lab=rq}
C {lab_pin.sym} 2980 -570 0 0 {name=l134 lab=rqb}
C {lab_pin.sym} 3020 -540 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3020 -570 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -460 0 0 {name=MPRL2a W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 0 {name=l137 lab=p_rl20}
C {lab_pin.sym} 2980 -460 0 0 {name=l138 lab=DN}
C {lab_pin.sym} 3020 -490 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 3020 -460 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -350 0 0 {name=MPRL2b W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -320 0 0 {name=l141 lab=rqb}
C {lab_pin.sym} 2980 -350 0 0 {name=l142 lab=rq}
C {lab_pin.sym} 3020 -380 0 0 {name=l143 lab=p_rl20}
C {lab_pin.sym} 3020 -350 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -240 0 0 {name=MNRL2a W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 0 {name=l145 lab=rqb}
C {lab_pin.sym} 2980 -240 0 0 {name=l146 lab=DN}
C {lab_pin.sym} 3020 -210 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 3020 -240 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -130 0 0 {name=MNRL2b W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -160 0 0 {name=l149 lab=rqb}
C {lab_pin.sym} 2980 -130 0 0 {name=l150 lab=rq}
C {lab_pin.sym} 3020 -100 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 3020 -130 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -20 0 0 {name=MPRB1 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 10 0 0 {name=l153 lab=RUNB}
C {lab_pin.sym} 2980 -20 0 0 {name=l154 lab=rq}
C {lab_pin.sym} 3020 -50 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 3020 -20 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 90 0 0 {name=MNRB1 W=3.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 60 0 0 {name=l157 lab=RUNB}
C {lab_pin.sym} 2980 90 0 0 {name=l158 lab=rq}
C {lab_pin.sym} 3020 120 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3020 90 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MPRB2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 230 0 0 {name=l161 lab=RUN}
C {lab_pin.sym} 2980 200 0 0 {name=l162 lab=RUNB}
C {lab_pin.sym} 3020 170 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 3020 200 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 310 0 0 {name=MNRB2 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 280 0 0 {name=l165 lab=RUN}
C {lab_pin.sym} 2980 310 0 0 {name=l166 lab=RUNB}
C {lab_pin.sym} 3020 340 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 3020 310 0 0 {name=l168 lab=VSS}
T {three dummy legs on C2: switch and discharge} 3240 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -900 0 0 {name=MWDa W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -870 0 0 {name=l169 lab=V2}
C {lab_pin.sym} 3280 -900 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 3320 -930 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 3320 -900 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -790 0 0 {name=MRDa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -820 0 0 {name=l173 lab=V2}
C {lab_pin.sym} 3280 -790 0 0 {name=l174 lab=FRST}
C {lab_pin.sym} 3320 -760 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 3320 -790 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -680 0 0 {name=MWDb W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -650 0 0 {name=l177 lab=V2}
C {lab_pin.sym} 3280 -680 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 3320 -710 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 3320 -680 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -570 0 0 {name=MRDb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -600 0 0 {name=l181 lab=V2}
C {lab_pin.sym} 3280 -570 0 0 {name=l182 lab=FRST}
C {lab_pin.sym} 3320 -540 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 3320 -570 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -460 0 0 {name=MWDc W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -430 0 0 {name=l185 lab=V2}
C {lab_pin.sym} 3280 -460 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 3320 -490 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 3320 -460 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -350 0 0 {name=MRDc W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -380 0 0 {name=l189 lab=V2}
C {lab_pin.sym} 3280 -350 0 0 {name=l190 lab=FRST}
C {lab_pin.sym} 3320 -320 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 3320 -350 0 0 {name=l192 lab=VSS}
T {two dummy comparator inputs on C2} 3540 -960 0 0 0.2 0.2 {}
T {held off, like a live input while its ramp runs} 3540 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -850 0 0 {name=MPIa W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -820 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 3580 -850 0 0 {name=l194 lab=V2}
C {lab_pin.sym} 3620 -880 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 3620 -850 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -740 0 0 {name=MNIa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -770 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 3580 -740 0 0 {name=l198 lab=V2}
C {lab_pin.sym} 3620 -710 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 3620 -740 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -630 0 0 {name=MPIb W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -600 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 3580 -630 0 0 {name=l202 lab=V2}
C {lab_pin.sym} 3620 -660 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 3620 -630 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -520 0 0 {name=MNIb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -550 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 3580 -520 0 0 {name=l206 lab=V2}
C {lab_pin.sym} 3620 -490 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 3620 -520 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -520 0 0 {name=MA1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -550 0 0 {name=MA1d lab=K1}
C {lab_pin.sym} 680 -520 0 0 {name=MA1g lab=ARM}
C {lab_pin.sym} 720 -490 0 0 {name=MA1s lab=VSS}
C {lab_pin.sym} 720 -520 0 0 {name=MA1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -520 0 0 {name=MA2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -550 0 0 {name=MA2d lab=K2}
C {lab_pin.sym} 1580 -520 0 0 {name=MA2g lab=ARM}
C {lab_pin.sym} 1620 -490 0 0 {name=MA2s lab=VSS}
C {lab_pin.sym} 1620 -520 0 0 {name=MA2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -520 0 0 {name=MA3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -550 0 0 {name=MA3d lab=K3}
C {lab_pin.sym} 2480 -520 0 0 {name=MA3g lab=ARM}
C {lab_pin.sym} 2520 -490 0 0 {name=MA3s lab=VSS}
C {lab_pin.sym} 2520 -520 0 0 {name=MA3b lab=VSS}
T {dump path off while idle: the sources draw nothing between conversions} 700 -470 0 0 0.2 0.2 {}
