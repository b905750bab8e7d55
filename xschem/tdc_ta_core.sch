v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=FRST}
C {ipin.sym} -400 -880 0 0 {name=p4 lab=ARM}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=VBP}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=VBPC}
C {ipin.sym} -400 -760 0 0 {name=p7 lab=VPED}
C {ipin.sym} -400 -720 0 0 {name=p8 lab=UP}
C {ipin.sym} -400 -680 0 0 {name=p9 lab=UPB}
C {ipin.sym} -400 -640 0 0 {name=p10 lab=DN}
C {ipin.sym} -400 -600 0 0 {name=p11 lab=DNB}
C {ipin.sym} -400 -560 0 0 {name=p12 lab=RUN}
C {ipin.sym} -400 -520 0 0 {name=p13 lab=RUNB}
C {opin.sym} -400 -480 0 0 {name=p14 lab=V1}
C {opin.sym} -400 -440 0 0 {name=p15 lab=V1R}
C {opin.sym} -400 -400 0 0 {name=p16 lab=V2}
T {source 1: four fingers, each its own device} 540 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -900 0 0 {name=MS1a W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 580 -900 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 620 -870 0 0 {name=l3 lab=S1}
C {lab_pin.sym} 620 -900 0 0 {name=l4 lab=VDD}
T {WL 224 um2: sigma Vt 10.9 mV um / sqrt(WL)} 660 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -790 0 0 {name=MS1b W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -820 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 580 -790 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 620 -760 0 0 {name=l7 lab=S1}
C {lab_pin.sym} 620 -790 0 0 {name=l8 lab=VDD}
T {gm/I 5.6/V at typical, so sqrt 2 x 5.6 x 0.73 mV = 0.58 % between two sources} 660 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -680 0 0 {name=MS1c W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -710 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -680 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 620 -650 0 0 {name=l11 lab=S1}
C {lab_pin.sym} 620 -680 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -570 0 0 {name=MS1d W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -600 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -570 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 620 -540 0 0 {name=l15 lab=S1}
C {lab_pin.sym} 620 -570 0 0 {name=l16 lab=VDD}
T {cascode and steering pair} 840 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -900 0 0 {name=MC1 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -930 0 0 {name=l17 lab=S1}
C {lab_pin.sym} 880 -900 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 920 -870 0 0 {name=l19 lab=X1}
C {lab_pin.sym} 920 -900 0 0 {name=l20 lab=VDD}
T {wide, so S keeps 0.3 V at 1.62 V} 960 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -790 0 0 {name=MW1 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -820 0 0 {name=l21 lab=X1}
C {lab_pin.sym} 880 -790 0 0 {name=l22 lab=UPB}
C {lab_pin.sym} 920 -760 0 0 {name=l23 lab=V1}
C {lab_pin.sym} 920 -790 0 0 {name=l24 lab=VDD}
T {wide, so X stays near 0.9 V at 1.62 V} 960 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -680 0 0 {name=MK1 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -710 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 880 -680 0 0 {name=l26 lab=UP}
C {lab_pin.sym} 920 -650 0 0 {name=l27 lab=K1}
C {lab_pin.sym} 920 -680 0 0 {name=l28 lab=VDD}
T {dump side, same as the cap side} 960 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -570 0 0 {name=MA1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -600 0 0 {name=l29 lab=K1}
C {lab_pin.sym} 880 -570 0 0 {name=l30 lab=ARM}
C {lab_pin.sym} 920 -540 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 -570 0 0 {name=l32 lab=VSS}
T {dump to ground while armed} 960 -590 0 0 0.2 0.2 {}
T {2 x 100 fF} 1140 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -900 0 0 {name=C11 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -930 0 0 {name=l33 lab=V1}
C {lab_pin.sym} 1200 -870 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -790 0 0 {name=C12 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -820 0 0 {name=l35 lab=V1}
C {lab_pin.sym} 1200 -760 0 0 {name=l36 lab=VSS}
T {source 2: four fingers, each its own device} 1440 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -900 0 0 {name=MS2a W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -930 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1480 -900 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1520 -870 0 0 {name=l39 lab=S2}
C {lab_pin.sym} 1520 -900 0 0 {name=l40 lab=VDD}
T {WL 224 um2: sigma Vt 10.9 mV um / sqrt(WL)} 1560 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -790 0 0 {name=MS2b W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -820 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1480 -790 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1520 -760 0 0 {name=l43 lab=S2}
C {lab_pin.sym} 1520 -790 0 0 {name=l44 lab=VDD}
T {gm/I 5.6/V at typical, so sqrt 2 x 5.6 x 0.73 mV = 0.58 % between two sources} 1560 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -680 0 0 {name=MS2c W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -710 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1480 -680 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1520 -650 0 0 {name=l47 lab=S2}
C {lab_pin.sym} 1520 -680 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -570 0 0 {name=MS2d W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -600 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1480 -570 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1520 -540 0 0 {name=l51 lab=S2}
C {lab_pin.sym} 1520 -570 0 0 {name=l52 lab=VDD}
T {cascode and steering pair} 1740 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -900 0 0 {name=MC2 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 0 {name=l53 lab=S2}
C {lab_pin.sym} 1780 -900 0 0 {name=l54 lab=VBPC}
C {lab_pin.sym} 1820 -870 0 0 {name=l55 lab=X2}
C {lab_pin.sym} 1820 -900 0 0 {name=l56 lab=VDD}
T {wide, so S keeps 0.3 V at 1.62 V} 1860 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -790 0 0 {name=MW2 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -820 0 0 {name=l57 lab=X2}
C {lab_pin.sym} 1780 -790 0 0 {name=l58 lab=DNB}
C {lab_pin.sym} 1820 -760 0 0 {name=l59 lab=V1R}
C {lab_pin.sym} 1820 -790 0 0 {name=l60 lab=VDD}
T {wide, so X stays near 0.9 V at 1.62 V} 1860 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -680 0 0 {name=MK2 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -710 0 0 {name=l61 lab=X2}
C {lab_pin.sym} 1780 -680 0 0 {name=l62 lab=DN}
C {lab_pin.sym} 1820 -650 0 0 {name=l63 lab=K2}
C {lab_pin.sym} 1820 -680 0 0 {name=l64 lab=VDD}
T {dump side, same as the cap side} 1860 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -570 0 0 {name=MA2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -600 0 0 {name=l65 lab=K2}
C {lab_pin.sym} 1780 -570 0 0 {name=l66 lab=ARM}
C {lab_pin.sym} 1820 -540 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1820 -570 0 0 {name=l68 lab=VSS}
T {dump to ground while armed} 1860 -590 0 0 0.2 0.2 {}
T {2 x 100 fF} 2040 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -900 0 0 {name=C21 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -930 0 0 {name=l69 lab=V1R}
C {lab_pin.sym} 2100 -870 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -790 0 0 {name=C22 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -820 0 0 {name=l71 lab=V1R}
C {lab_pin.sym} 2100 -760 0 0 {name=l72 lab=VSS}
T {source 3: four fingers, each its own device} 2340 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -900 0 0 {name=MS3a W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2380 -900 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 2420 -870 0 0 {name=l75 lab=S3}
C {lab_pin.sym} 2420 -900 0 0 {name=l76 lab=VDD}
T {WL 224 um2: sigma Vt 10.9 mV um / sqrt(WL)} 2460 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -790 0 0 {name=MS3b W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -820 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2380 -790 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 2420 -760 0 0 {name=l79 lab=S3}
C {lab_pin.sym} 2420 -790 0 0 {name=l80 lab=VDD}
T {gm/I 5.6/V at typical, so sqrt 2 x 5.6 x 0.73 mV = 0.58 % between two sources} 2460 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -680 0 0 {name=MS3c W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -710 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2380 -680 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 2420 -650 0 0 {name=l83 lab=S3}
C {lab_pin.sym} 2420 -680 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -570 0 0 {name=MS3d W=28 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -600 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2380 -570 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 2420 -540 0 0 {name=l87 lab=S3}
C {lab_pin.sym} 2420 -570 0 0 {name=l88 lab=VDD}
T {cascode and steering pair} 2640 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -900 0 0 {name=MC3 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -930 0 0 {name=l89 lab=S3}
C {lab_pin.sym} 2680 -900 0 0 {name=l90 lab=VBPC}
C {lab_pin.sym} 2720 -870 0 0 {name=l91 lab=X3}
C {lab_pin.sym} 2720 -900 0 0 {name=l92 lab=VDD}
T {wide, so S keeps 0.3 V at 1.62 V} 2760 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -790 0 0 {name=MW3 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -820 0 0 {name=l93 lab=X3}
C {lab_pin.sym} 2680 -790 0 0 {name=l94 lab=RUNB}
C {lab_pin.sym} 2720 -760 0 0 {name=l95 lab=V2}
C {lab_pin.sym} 2720 -790 0 0 {name=l96 lab=VDD}
T {wide, so X stays near 0.9 V at 1.62 V} 2760 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -680 0 0 {name=MK3 W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -710 0 0 {name=l97 lab=X3}
C {lab_pin.sym} 2680 -680 0 0 {name=l98 lab=RUN}
C {lab_pin.sym} 2720 -650 0 0 {name=l99 lab=K3}
C {lab_pin.sym} 2720 -680 0 0 {name=l100 lab=VDD}
T {dump side, same as the cap side} 2760 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -570 0 0 {name=MA3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -600 0 0 {name=l101 lab=K3}
C {lab_pin.sym} 2680 -570 0 0 {name=l102 lab=ARM}
C {lab_pin.sym} 2720 -540 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2720 -570 0 0 {name=l104 lab=VSS}
T {dump to ground while armed} 2760 -590 0 0 0.2 0.2 {}
T {8 x 100 fF} 2940 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -900 0 0 {name=C31 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -930 0 0 {name=l105 lab=V2}
C {lab_pin.sym} 3000 -870 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -790 0 0 {name=C32 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -820 0 0 {name=l107 lab=V2}
C {lab_pin.sym} 3000 -760 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -680 0 0 {name=C33 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -710 0 0 {name=l109 lab=V2}
C {lab_pin.sym} 3000 -650 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -570 0 0 {name=C34 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -600 0 0 {name=l111 lab=V2}
C {lab_pin.sym} 3000 -540 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -460 0 0 {name=C35 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -490 0 0 {name=l113 lab=V2}
C {lab_pin.sym} 3000 -430 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -350 0 0 {name=C36 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -380 0 0 {name=l115 lab=V2}
C {lab_pin.sym} 3000 -320 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -240 0 0 {name=C37 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -270 0 0 {name=l117 lab=V2}
C {lab_pin.sym} 3000 -210 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -130 0 0 {name=C38 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -160 0 0 {name=l119 lab=V2}
C {lab_pin.sym} 3000 -100 0 0 {name=l120 lab=VSS}
T {reset: C1 and C1R to ground, then to VPED} 3240 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -900 0 0 {name=MG1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -930 0 0 {name=l121 lab=V1}
C {lab_pin.sym} 3280 -900 0 0 {name=l122 lab=GND_PHASE}
C {lab_pin.sym} 3320 -870 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 3320 -900 0 0 {name=l124 lab=VSS}
T {settles C1 to ground within the phase at ss} 3360 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -790 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -820 0 0 {name=l125 lab=V1}
C {lab_pin.sym} 3280 -790 0 0 {name=l126 lab=PED_PHASE}
C {lab_pin.sym} 3320 -760 0 0 {name=l127 lab=VPED}
C {lab_pin.sym} 3320 -790 0 0 {name=l128 lab=VSS}
T {VPED sees the same charge whatever the residue} 3360 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -680 0 0 {name=MG2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -710 0 0 {name=l129 lab=V1R}
C {lab_pin.sym} 3280 -680 0 0 {name=l130 lab=GND_PHASE}
C {lab_pin.sym} 3320 -650 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 3320 -680 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -570 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -600 0 0 {name=l133 lab=V1R}
C {lab_pin.sym} 3280 -570 0 0 {name=l134 lab=PED_PHASE}
C {lab_pin.sym} 3320 -540 0 0 {name=l135 lab=VPED}
C {lab_pin.sym} 3320 -570 0 0 {name=l136 lab=VSS}
T {C2 to ground, the same drains per 200 fF} 3540 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -900 0 0 {name=MG3a W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -930 0 0 {name=l137 lab=V2}
C {lab_pin.sym} 3580 -900 0 0 {name=l138 lab=FRST}
C {lab_pin.sym} 3620 -870 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 3620 -900 0 0 {name=l140 lab=VSS}
T {as MG1} 3660 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -790 0 0 {name=MQ3a W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -820 0 0 {name=l141 lab=V2}
C {lab_pin.sym} 3580 -790 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 3620 -760 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 3620 -790 0 0 {name=l144 lab=VSS}
T {off, as MP1} 3660 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -680 0 0 {name=MG3b W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -710 0 0 {name=l145 lab=V2}
C {lab_pin.sym} 3580 -680 0 0 {name=l146 lab=FRST}
C {lab_pin.sym} 3620 -650 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 3620 -680 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -570 0 0 {name=MQ3b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -600 0 0 {name=l149 lab=V2}
C {lab_pin.sym} 3580 -570 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 3620 -540 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 3620 -570 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -460 0 0 {name=MG3c W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -490 0 0 {name=l153 lab=V2}
C {lab_pin.sym} 3580 -460 0 0 {name=l154 lab=FRST}
C {lab_pin.sym} 3620 -430 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 3620 -460 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -350 0 0 {name=MQ3c W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -380 0 0 {name=l157 lab=V2}
C {lab_pin.sym} 3580 -350 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 3620 -320 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3620 -350 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -240 0 0 {name=MG3d W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -270 0 0 {name=l161 lab=V2}
C {lab_pin.sym} 3580 -240 0 0 {name=l162 lab=FRST}
C {lab_pin.sym} 3620 -210 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 3620 -240 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -130 0 0 {name=MQ3d W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -160 0 0 {name=l165 lab=V2}
C {lab_pin.sym} 3580 -130 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 3620 -100 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 3620 -130 0 0 {name=l168 lab=VSS}
T {reset phases from FRST} 3840 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -900 0 0 {name=MPF0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -930 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 3880 -900 0 0 {name=l170 lab=FRST}
C {lab_pin.sym} 3920 -870 0 0 {name=l171 lab=frstb}
C {lab_pin.sym} 3920 -900 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -790 0 0 {name=MNF0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -820 0 0 {name=l173 lab=frstb}
C {lab_pin.sym} 3880 -790 0 0 {name=l174 lab=FRST}
C {lab_pin.sym} 3920 -760 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 3920 -790 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -680 0 0 {name=MPF1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -710 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 3880 -680 0 0 {name=l178 lab=FRST}
C {lab_pin.sym} 3920 -650 0 0 {name=l179 lab=f1}
C {lab_pin.sym} 3920 -680 0 0 {name=l180 lab=VDD}
T {long devices set the ground phase} 3960 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -570 0 0 {name=MNF1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -600 0 0 {name=l181 lab=f1}
C {lab_pin.sym} 3880 -570 0 0 {name=l182 lab=FRST}
C {lab_pin.sym} 3920 -540 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 3920 -570 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -460 0 0 {name=MPF2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -490 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 3880 -460 0 0 {name=l186 lab=f1}
C {lab_pin.sym} 3920 -430 0 0 {name=l187 lab=f2}
C {lab_pin.sym} 3920 -460 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -350 0 0 {name=MNF2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -380 0 0 {name=l189 lab=f2}
C {lab_pin.sym} 3880 -350 0 0 {name=l190 lab=f1}
C {lab_pin.sym} 3920 -320 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 3920 -350 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -240 0 0 {name=MPF3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -270 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 3880 -240 0 0 {name=l194 lab=f2}
C {lab_pin.sym} 3920 -210 0 0 {name=l195 lab=f3}
C {lab_pin.sym} 3920 -240 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -130 0 0 {name=MNF3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -160 0 0 {name=l197 lab=f3}
C {lab_pin.sym} 3880 -130 0 0 {name=l198 lab=f2}
C {lab_pin.sym} 3920 -100 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 3920 -130 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -20 0 0 {name=MPF4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -50 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 3880 -20 0 0 {name=l202 lab=f3}
C {lab_pin.sym} 3920 10 0 0 {name=l203 lab=f4}
C {lab_pin.sym} 3920 -20 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3900 90 0 0 {name=MNF4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 60 0 0 {name=l205 lab=f4}
C {lab_pin.sym} 3880 90 0 0 {name=l206 lab=f3}
C {lab_pin.sym} 3920 120 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 3920 90 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3900 200 0 0 {name=MPF5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 170 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 3880 200 0 0 {name=l210 lab=f4}
C {lab_pin.sym} 3920 230 0 0 {name=l211 lab=f5}
C {lab_pin.sym} 3920 200 0 0 {name=l212 lab=VDD}
T {one stage apart, break before make} 3960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 310 0 0 {name=MNF5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 280 0 0 {name=l213 lab=f5}
C {lab_pin.sym} 3880 310 0 0 {name=l214 lab=f4}
C {lab_pin.sym} 3920 340 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 3920 310 0 0 {name=l216 lab=VSS}
T {ground phase, then pedestal phase} 4140 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -900 0 0 {name=MPGa W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -930 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 4180 -900 0 0 {name=l218 lab=frstb}
C {lab_pin.sym} 4220 -870 0 0 {name=l219 lab=p_g}
C {lab_pin.sym} 4220 -900 0 0 {name=l220 lab=VDD}
T {FRST high and f4 not yet} 4260 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -790 0 0 {name=MPGb W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -820 0 0 {name=l221 lab=p_g}
C {lab_pin.sym} 4180 -790 0 0 {name=l222 lab=f4}
C {lab_pin.sym} 4220 -760 0 0 {name=l223 lab=GND_PHASE}
C {lab_pin.sym} 4220 -790 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -680 0 0 {name=MNGa W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -710 0 0 {name=l225 lab=GND_PHASE}
C {lab_pin.sym} 4180 -680 0 0 {name=l226 lab=frstb}
C {lab_pin.sym} 4220 -650 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 4220 -680 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -570 0 0 {name=MNGb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -600 0 0 {name=l229 lab=GND_PHASE}
C {lab_pin.sym} 4180 -570 0 0 {name=l230 lab=f4}
C {lab_pin.sym} 4220 -540 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 4220 -570 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -460 0 0 {name=MPPa W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -490 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 4180 -460 0 0 {name=l234 lab=frstb}
C {lab_pin.sym} 4220 -430 0 0 {name=l235 lab=p_p}
C {lab_pin.sym} 4220 -460 0 0 {name=l236 lab=VDD}
T {FRST high and f4 high} 4260 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -350 0 0 {name=MPPb W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -380 0 0 {name=l237 lab=p_p}
C {lab_pin.sym} 4180 -350 0 0 {name=l238 lab=f5}
C {lab_pin.sym} 4220 -320 0 0 {name=l239 lab=PED_PHASE}
C {lab_pin.sym} 4220 -350 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -240 0 0 {name=MNPa W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -270 0 0 {name=l241 lab=PED_PHASE}
C {lab_pin.sym} 4180 -240 0 0 {name=l242 lab=frstb}
C {lab_pin.sym} 4220 -210 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 4220 -240 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -130 0 0 {name=MNPb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -160 0 0 {name=l245 lab=PED_PHASE}
C {lab_pin.sym} 4180 -130 0 0 {name=l246 lab=f5}
C {lab_pin.sym} 4220 -100 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 4220 -130 0 0 {name=l248 lab=VSS}
T {dummies on C2: three switches, two comparator inputs} 4440 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -900 0 0 {name=MWDa W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -930 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 4480 -900 0 0 {name=l250 lab=VDD}
C {lab_pin.sym} 4520 -870 0 0 {name=l251 lab=V2}
C {lab_pin.sym} 4520 -900 0 0 {name=l252 lab=VDD}
T {off, as MW1} 4560 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -790 0 0 {name=MWDb W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -820 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 4480 -790 0 0 {name=l254 lab=VDD}
C {lab_pin.sym} 4520 -760 0 0 {name=l255 lab=V2}
C {lab_pin.sym} 4520 -790 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -680 0 0 {name=MWDc W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -710 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 4480 -680 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} 4520 -650 0 0 {name=l259 lab=V2}
C {lab_pin.sym} 4520 -680 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -570 0 0 {name=MPIa W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -600 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 4480 -570 0 0 {name=l262 lab=V2}
C {lab_pin.sym} 4520 -540 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 4520 -570 0 0 {name=l264 lab=VDD}
T {as a comparator PMOS input} 4560 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 -460 0 0 {name=MNIa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -490 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 4480 -460 0 0 {name=l266 lab=V2}
C {lab_pin.sym} 4520 -430 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 4520 -460 0 0 {name=l268 lab=VSS}
T {as a comparator NMOS input} 4560 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -350 0 0 {name=MPIb W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -380 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 4480 -350 0 0 {name=l270 lab=V2}
C {lab_pin.sym} 4520 -320 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 4520 -350 0 0 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 -240 0 0 {name=MNIb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -270 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 4480 -240 0 0 {name=l274 lab=V2}
C {lab_pin.sym} 4520 -210 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 4520 -240 0 0 {name=l276 lab=VSS}
T {estimated wire load, 0.15 fF/um, 1 : 1 : 4 on V1, V1R, V2} 4740 -960 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 -900 0 0 {name=CW1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 -930 0 0 {name=l277 lab=V1}
C {lab_pin.sym} 4800 -870 0 0 {name=l278 lab=VSS}
C {devices/capa.sym} 4800 -790 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 -820 0 0 {name=l279 lab=V1R}
C {lab_pin.sym} 4800 -760 0 0 {name=l280 lab=VSS}
C {devices/capa.sym} 4800 -680 0 0 {name=CW3
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 -710 0 0 {name=l281 lab=V2}
C {lab_pin.sym} 4800 -650 0 0 {name=l282 lab=VSS}
C {devices/capa.sym} 4800 -570 0 0 {name=CW4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 -600 0 0 {name=l283 lab=X1}
C {lab_pin.sym} 4800 -540 0 0 {name=l284 lab=VSS}
C {devices/capa.sym} 4800 -460 0 0 {name=CW5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 -490 0 0 {name=l285 lab=X2}
C {lab_pin.sym} 4800 -430 0 0 {name=l286 lab=VSS}
C {devices/capa.sym} 4800 -350 0 0 {name=CW6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 -380 0 0 {name=l287 lab=X3}
C {lab_pin.sym} 4800 -320 0 0 {name=l288 lab=VSS}
C {devices/capa.sym} 4800 -240 0 0 {name=CW7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 -270 0 0 {name=l289 lab=S1}
C {lab_pin.sym} 4800 -210 0 0 {name=l290 lab=VSS}
C {devices/capa.sym} 4800 -130 0 0 {name=CW8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 -160 0 0 {name=l291 lab=S2}
C {lab_pin.sym} 4800 -100 0 0 {name=l292 lab=VSS}
T {estimated wire load} 5040 -960 0 0 0.2 0.2 {}
C {devices/capa.sym} 5100 -900 0 0 {name=CW9
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5100 -930 0 0 {name=l293 lab=S3}
C {lab_pin.sym} 5100 -870 0 0 {name=l294 lab=VSS}
C {devices/capa.sym} 5100 -790 0 0 {name=CW10
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5100 -820 0 0 {name=l295 lab=K1}
C {lab_pin.sym} 5100 -760 0 0 {name=l296 lab=VSS}
C {devices/capa.sym} 5100 -680 0 0 {name=CW11
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5100 -710 0 0 {name=l297 lab=K2}
C {lab_pin.sym} 5100 -650 0 0 {name=l298 lab=VSS}
C {devices/capa.sym} 5100 -570 0 0 {name=CW12
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5100 -600 0 0 {name=l299 lab=K3}
C {lab_pin.sym} 5100 -540 0 0 {name=l300 lab=VSS}
C {devices/capa.sym} 5100 -460 0 0 {name=CW13
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5100 -490 0 0 {name=l301 lab=GND_PHASE}
C {lab_pin.sym} 5100 -430 0 0 {name=l302 lab=VSS}
C {devices/capa.sym} 5100 -350 0 0 {name=CW14
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5100 -380 0 0 {name=l303 lab=PED_PHASE}
C {lab_pin.sym} 5100 -320 0 0 {name=l304 lab=VSS}
C {devices/capa.sym} 5100 -240 0 0 {name=CW15
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5100 -270 0 0 {name=l305 lab=frstb}
C {lab_pin.sym} 5100 -210 0 0 {name=l306 lab=VSS}
C {devices/capa.sym} 5100 -130 0 0 {name=CW16
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5100 -160 0 0 {name=l307 lab=f1}
C {lab_pin.sym} 5100 -100 0 0 {name=l308 lab=VSS}
T {estimated wire load} 5340 -960 0 0 0.2 0.2 {}
C {devices/capa.sym} 5400 -900 0 0 {name=CW17
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5400 -930 0 0 {name=l309 lab=f2}
C {lab_pin.sym} 5400 -870 0 0 {name=l310 lab=VSS}
C {devices/capa.sym} 5400 -790 0 0 {name=CW18
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5400 -820 0 0 {name=l311 lab=f3}
C {lab_pin.sym} 5400 -760 0 0 {name=l312 lab=VSS}
C {devices/capa.sym} 5400 -680 0 0 {name=CW19
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5400 -710 0 0 {name=l313 lab=f4}
C {lab_pin.sym} 5400 -650 0 0 {name=l314 lab=VSS}
C {devices/capa.sym} 5400 -570 0 0 {name=CW20
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5400 -600 0 0 {name=l315 lab=f5}
C {lab_pin.sym} 5400 -540 0 0 {name=l316 lab=VSS}
T {local decoupling of the source and cascode gates} 5640 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 -900 0 0 {name=CDP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 5700 -930 0 0 {name=l317 lab=VBP}
C {lab_pin.sym} 5700 -870 0 0 {name=l318 lab=VDD}
T {holds VBP while a leg switches} 5760 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 -790 0 0 {name=CDC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 5700 -820 0 0 {name=l319 lab=VBPC}
C {lab_pin.sym} 5700 -760 0 0 {name=l320 lab=VDD}
T {holds VBPC while X moves} 5760 -810 0 0 0.2 0.2 {}
T {trim on C1 and C1R} 5940 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 -900 0 0 {name=CT1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 -930 0 0 {name=l321 lab=V1}
C {lab_pin.sym} 6000 -870 0 0 {name=l322 lab=VSS}
T {9 fF: between ST2 and SP2 the comparator input on C2 conducts and the one on C1 does not} 6060 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 -790 0 0 {name=CT2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 -820 0 0 {name=l323 lab=V1R}
C {lab_pin.sym} 6000 -760 0 0 {name=l324 lab=VSS}
