v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=FRST}
C {ipin.sym} -400 -880 0 0 {name=p4 lab=ST1}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=SP1}
C {opin.sym} -400 -800 0 0 {name=p6 lab=UP}
C {opin.sym} -400 -760 0 0 {name=p7 lab=UPB}
C {opin.sym} -400 -720 0 0 {name=p8 lab=DN}
C {opin.sym} -400 -680 0 0 {name=p9 lab=DNB}
C {opin.sym} -400 -640 0 0 {name=p10 lab=OPEN}
T {set pulse of ST1, shorter than Trd} 240 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=MPU1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -870 0 0 {name=l1 lab=ud1}
C {lab_pin.sym} 280 -900 0 0 {name=l2 lab=ST1}
C {lab_pin.sym} 320 -930 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 -900 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -790 0 0 {name=MNU1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -820 0 0 {name=l5 lab=ud1}
C {lab_pin.sym} 280 -790 0 0 {name=l6 lab=ST1}
C {lab_pin.sym} 320 -760 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -790 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -680 0 0 {name=MPU2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -650 0 0 {name=l9 lab=ud2}
C {lab_pin.sym} 280 -680 0 0 {name=l10 lab=ud1}
C {lab_pin.sym} 320 -710 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -680 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -570 0 0 {name=MNU2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -600 0 0 {name=l13 lab=ud2}
C {lab_pin.sym} 280 -570 0 0 {name=l14 lab=ud1}
C {lab_pin.sym} 320 -540 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -570 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 0 {name=MPU3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l17 lab=ud3}
C {lab_pin.sym} 280 -460 0 0 {name=l18 lab=ud2}
C {lab_pin.sym} 320 -490 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 -460 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -350 0 0 {name=MNU3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l21 lab=ud3}
C {lab_pin.sym} 280 -350 0 0 {name=l22 lab=ud2}
C {lab_pin.sym} 320 -320 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -350 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=MPU4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l25 lab=ud4}
C {lab_pin.sym} 280 -240 0 0 {name=l26 lab=ud3}
C {lab_pin.sym} 320 -270 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 320 -240 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -130 0 0 {name=MNU4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -160 0 0 {name=l29 lab=ud4}
C {lab_pin.sym} 280 -130 0 0 {name=l30 lab=ud3}
C {lab_pin.sym} 320 -100 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 -130 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -20 0 0 {name=MPU5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 10 0 0 {name=l33 lab=ud5}
C {lab_pin.sym} 280 -20 0 0 {name=l34 lab=ud4}
C {lab_pin.sym} 320 -50 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 320 -20 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 90 0 0 {name=MNU5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 60 0 0 {name=l37 lab=ud5}
C {lab_pin.sym} 280 90 0 0 {name=l38 lab=ud4}
C {lab_pin.sym} 320 120 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 90 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPUSa W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l41 lab=usb}
C {lab_pin.sym} 280 200 0 0 {name=l42 lab=ST1}
C {lab_pin.sym} 320 170 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 320 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 310 0 0 {name=MPUSb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 340 0 0 {name=l45 lab=usb}
C {lab_pin.sym} 280 310 0 0 {name=l46 lab=ud5}
C {lab_pin.sym} 320 280 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 320 310 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=MNUSa W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l49 lab=usb}
C {lab_pin.sym} 280 420 0 0 {name=l50 lab=ST1}
C {lab_pin.sym} 320 450 0 0 {name=l51 lab=n_us}
C {lab_pin.sym} 320 420 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 530 0 0 {name=MNUSb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 500 0 0 {name=l53 lab=n_us}
C {lab_pin.sym} 280 530 0 0 {name=l54 lab=ud5}
C {lab_pin.sym} 320 560 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 530 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 640 0 0 {name=MPUP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l57 lab=uset}
C {lab_pin.sym} 280 640 0 0 {name=l58 lab=usb}
C {lab_pin.sym} 320 610 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 320 640 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MNUP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l61 lab=uset}
C {lab_pin.sym} 280 750 0 0 {name=l62 lab=usb}
C {lab_pin.sym} 320 780 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 320 750 0 0 {name=l64 lab=VSS}
T {reset-dominant flag latch} 540 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=MPUL1a W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -870 0 0 {name=l65 lab=p_ul10}
C {lab_pin.sym} 580 -900 0 0 {name=l66 lab=RST}
C {lab_pin.sym} 620 -930 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 620 -900 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -790 0 0 {name=MPUL1b W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -760 0 0 {name=l69 lab=uq}
C {lab_pin.sym} 580 -790 0 0 {name=l70 lab=uqb}
C {lab_pin.sym} 620 -820 0 0 {name=l71 lab=p_ul10}
C {lab_pin.sym} 620 -790 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -680 0 0 {name=MNUL1a W=3.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -710 0 0 {name=l73 lab=uq}
C {lab_pin.sym} 580 -680 0 0 {name=l74 lab=RST}
C {lab_pin.sym} 620 -650 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 -680 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -570 0 0 {name=MNUL1b W=3.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -600 0 0 {name=l77 lab=uq}
C {lab_pin.sym} 580 -570 0 0 {name=l78 lab=uqb}
C {lab_pin.sym} 620 -540 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 620 -570 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -460 0 0 {name=MPUL2a W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l81 lab=p_ul20}
C {lab_pin.sym} 580 -460 0 0 {name=l82 lab=uset}
C {lab_pin.sym} 620 -490 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 620 -460 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=MPUL2b W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -320 0 0 {name=l85 lab=uqb}
C {lab_pin.sym} 580 -350 0 0 {name=l86 lab=uq}
C {lab_pin.sym} 620 -380 0 0 {name=l87 lab=p_ul20}
C {lab_pin.sym} 620 -350 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -240 0 0 {name=MNUL2a W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l89 lab=uqb}
C {lab_pin.sym} 580 -240 0 0 {name=l90 lab=uset}
C {lab_pin.sym} 620 -210 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 620 -240 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -130 0 0 {name=MNUL2b W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -160 0 0 {name=l93 lab=uqb}
C {lab_pin.sym} 580 -130 0 0 {name=l94 lab=uq}
C {lab_pin.sym} 620 -100 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 620 -130 0 0 {name=l96 lab=VSS}
T {switch drive} 840 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -900 0 0 {name=MPUB1 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -870 0 0 {name=l97 lab=UPB}
C {lab_pin.sym} 880 -900 0 0 {name=l98 lab=uq}
C {lab_pin.sym} 920 -930 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 920 -900 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -790 0 0 {name=MNUB1 W=3.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -820 0 0 {name=l101 lab=UPB}
C {lab_pin.sym} 880 -790 0 0 {name=l102 lab=uq}
C {lab_pin.sym} 920 -760 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 920 -790 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -680 0 0 {name=MPUB2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -650 0 0 {name=l105 lab=UP}
C {lab_pin.sym} 880 -680 0 0 {name=l106 lab=UPB}
C {lab_pin.sym} 920 -710 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 920 -680 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -570 0 0 {name=MNUB2 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -600 0 0 {name=l109 lab=UP}
C {lab_pin.sym} 880 -570 0 0 {name=l110 lab=UPB}
C {lab_pin.sym} 920 -540 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 920 -570 0 0 {name=l112 lab=VSS}
T {cap gate leads dump gate: make before break} 840 -500 0 0 0.2 0.2 {}
T {set pulse of SP1, shorter than Trd} 1140 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MPD1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -870 0 0 {name=l113 lab=dd1}
C {lab_pin.sym} 1180 -900 0 0 {name=l114 lab=SP1}
C {lab_pin.sym} 1220 -930 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1220 -900 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -790 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -820 0 0 {name=l117 lab=dd1}
C {lab_pin.sym} 1180 -790 0 0 {name=l118 lab=SP1}
C {lab_pin.sym} 1220 -760 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1220 -790 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -680 0 0 {name=MPD2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -650 0 0 {name=l121 lab=dd2}
C {lab_pin.sym} 1180 -680 0 0 {name=l122 lab=dd1}
C {lab_pin.sym} 1220 -710 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1220 -680 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -570 0 0 {name=MND2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -600 0 0 {name=l125 lab=dd2}
C {lab_pin.sym} 1180 -570 0 0 {name=l126 lab=dd1}
C {lab_pin.sym} 1220 -540 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 -570 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -460 0 0 {name=MPD3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l129 lab=dd3}
C {lab_pin.sym} 1180 -460 0 0 {name=l130 lab=dd2}
C {lab_pin.sym} 1220 -490 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1220 -460 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -350 0 0 {name=MND3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 0 {name=l133 lab=dd3}
C {lab_pin.sym} 1180 -350 0 0 {name=l134 lab=dd2}
C {lab_pin.sym} 1220 -320 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 -350 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -240 0 0 {name=MPD4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 0 {name=l137 lab=dd4}
C {lab_pin.sym} 1180 -240 0 0 {name=l138 lab=dd3}
C {lab_pin.sym} 1220 -270 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1220 -240 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -130 0 0 {name=MND4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -160 0 0 {name=l141 lab=dd4}
C {lab_pin.sym} 1180 -130 0 0 {name=l142 lab=dd3}
C {lab_pin.sym} 1220 -100 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1220 -130 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -20 0 0 {name=MPD5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 10 0 0 {name=l145 lab=dd5}
C {lab_pin.sym} 1180 -20 0 0 {name=l146 lab=dd4}
C {lab_pin.sym} 1220 -50 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1220 -20 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 90 0 0 {name=MND5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 60 0 0 {name=l149 lab=dd5}
C {lab_pin.sym} 1180 90 0 0 {name=l150 lab=dd4}
C {lab_pin.sym} 1220 120 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 90 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPDSa W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l153 lab=dsb}
C {lab_pin.sym} 1180 200 0 0 {name=l154 lab=SP1}
C {lab_pin.sym} 1220 170 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1220 200 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 310 0 0 {name=MPDSb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 340 0 0 {name=l157 lab=dsb}
C {lab_pin.sym} 1180 310 0 0 {name=l158 lab=dd5}
C {lab_pin.sym} 1220 280 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1220 310 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MNDSa W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=l161 lab=dsb}
C {lab_pin.sym} 1180 420 0 0 {name=l162 lab=SP1}
C {lab_pin.sym} 1220 450 0 0 {name=l163 lab=n_ds}
C {lab_pin.sym} 1220 420 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 530 0 0 {name=MNDSb W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 500 0 0 {name=l165 lab=n_ds}
C {lab_pin.sym} 1180 530 0 0 {name=l166 lab=dd5}
C {lab_pin.sym} 1220 560 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1220 530 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=MPDP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l169 lab=dset}
C {lab_pin.sym} 1180 640 0 0 {name=l170 lab=dsb}
C {lab_pin.sym} 1220 610 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1220 640 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MNDP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l173 lab=dset}
C {lab_pin.sym} 1180 750 0 0 {name=l174 lab=dsb}
C {lab_pin.sym} 1220 780 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 750 0 0 {name=l176 lab=VSS}
T {reset-dominant flag latch} 1440 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -900 0 0 {name=MPDL1a W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -870 0 0 {name=l177 lab=p_dl10}
C {lab_pin.sym} 1480 -900 0 0 {name=l178 lab=RST}
C {lab_pin.sym} 1520 -930 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1520 -900 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -790 0 0 {name=MPDL1b W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -760 0 0 {name=l181 lab=dq}
C {lab_pin.sym} 1480 -790 0 0 {name=l182 lab=dqb}
C {lab_pin.sym} 1520 -820 0 0 {name=l183 lab=p_dl10}
C {lab_pin.sym} 1520 -790 0 0 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -680 0 0 {name=MNDL1a W=3.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -710 0 0 {name=l185 lab=dq}
C {lab_pin.sym} 1480 -680 0 0 {name=l186 lab=RST}
C {lab_pin.sym} 1520 -650 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1520 -680 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -570 0 0 {name=MNDL1b W=3.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -600 0 0 {name=l189 lab=dq}
C {lab_pin.sym} 1480 -570 0 0 {name=l190 lab=dqb}
C {lab_pin.sym} 1520 -540 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1520 -570 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -460 0 0 {name=MPDL2a W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l193 lab=p_dl20}
C {lab_pin.sym} 1480 -460 0 0 {name=l194 lab=dset}
C {lab_pin.sym} 1520 -490 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 1520 -460 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -350 0 0 {name=MPDL2b W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -320 0 0 {name=l197 lab=dqb}
C {lab_pin.sym} 1480 -350 0 0 {name=l198 lab=dq}
C {lab_pin.sym} 1520 -380 0 0 {name=l199 lab=p_dl20}
C {lab_pin.sym} 1520 -350 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=MNDL2a W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 0 {name=l201 lab=dqb}
C {lab_pin.sym} 1480 -240 0 0 {name=l202 lab=dset}
C {lab_pin.sym} 1520 -210 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1520 -240 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -130 0 0 {name=MNDL2b W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -160 0 0 {name=l205 lab=dqb}
C {lab_pin.sym} 1480 -130 0 0 {name=l206 lab=dq}
C {lab_pin.sym} 1520 -100 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1520 -130 0 0 {name=l208 lab=VSS}
T {switch drive} 1740 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=MPDB1 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -870 0 0 {name=l209 lab=DNB}
C {lab_pin.sym} 1780 -900 0 0 {name=l210 lab=dq}
C {lab_pin.sym} 1820 -930 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 1820 -900 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -790 0 0 {name=MNDB1 W=3.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -820 0 0 {name=l213 lab=DNB}
C {lab_pin.sym} 1780 -790 0 0 {name=l214 lab=dq}
C {lab_pin.sym} 1820 -760 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1820 -790 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -680 0 0 {name=MPDB2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -650 0 0 {name=l217 lab=DN}
C {lab_pin.sym} 1780 -680 0 0 {name=l218 lab=DNB}
C {lab_pin.sym} 1820 -710 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1820 -680 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -570 0 0 {name=MNDB2 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -600 0 0 {name=l221 lab=DN}
C {lab_pin.sym} 1780 -570 0 0 {name=l222 lab=DNB}
C {lab_pin.sym} 1820 -540 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1820 -570 0 0 {name=l224 lab=VSS}
T {cap gate leads dump gate: make before break} 1740 -500 0 0 0.2 0.2 {}
T {reset: both flags, or FRST} 2040 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -900 0 0 {name=MPRF W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -870 0 0 {name=l225 lab=frstb}
C {lab_pin.sym} 2080 -900 0 0 {name=l226 lab=FRST}
C {lab_pin.sym} 2120 -930 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 2120 -900 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -790 0 0 {name=MNRF W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -820 0 0 {name=l229 lab=frstb}
C {lab_pin.sym} 2080 -790 0 0 {name=l230 lab=FRST}
C {lab_pin.sym} 2120 -760 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 2120 -790 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -680 0 0 {name=MPRa W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -650 0 0 {name=l233 lab=ra1}
C {lab_pin.sym} 2080 -680 0 0 {name=l234 lab=uqb}
C {lab_pin.sym} 2120 -710 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 2120 -680 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -570 0 0 {name=MPRb W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -540 0 0 {name=l237 lab=RST}
C {lab_pin.sym} 2080 -570 0 0 {name=l238 lab=DNB}
C {lab_pin.sym} 2120 -600 0 0 {name=l239 lab=ra1}
C {lab_pin.sym} 2120 -570 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -460 0 0 {name=MPRc W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l241 lab=RST}
C {lab_pin.sym} 2080 -460 0 0 {name=l242 lab=frstb}
C {lab_pin.sym} 2120 -490 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 2120 -460 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -350 0 0 {name=MNRa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -380 0 0 {name=l245 lab=RST}
C {lab_pin.sym} 2080 -350 0 0 {name=l246 lab=uqb}
C {lab_pin.sym} 2120 -320 0 0 {name=l247 lab=ra2}
C {lab_pin.sym} 2120 -350 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -240 0 0 {name=MNRb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 0 {name=l249 lab=RST}
C {lab_pin.sym} 2080 -240 0 0 {name=l250 lab=DNB}
C {lab_pin.sym} 2120 -210 0 0 {name=l251 lab=ra2}
C {lab_pin.sym} 2120 -240 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -130 0 0 {name=MNRc W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -160 0 0 {name=l253 lab=ra2}
C {lab_pin.sym} 2080 -130 0 0 {name=l254 lab=frstb}
C {lab_pin.sym} 2120 -100 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 2120 -130 0 0 {name=l256 lab=VSS}
T {OAI21: RST = flags AND, OR FRST} 2040 -60 0 0 0.2 0.2 {}
T {DN side taken two stages later (DNB): no stack race at r = 0} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 80 0 0 {name=MPRAa W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 110 0 0 {name=l257 lab=p_ra0}
C {lab_pin.sym} 2080 80 0 0 {name=l258 lab=uqb}
C {lab_pin.sym} 2120 50 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 2120 80 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 190 0 0 {name=MPRAb W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=l261 lab=rset}
C {lab_pin.sym} 2080 190 0 0 {name=l262 lab=DNB}
C {lab_pin.sym} 2120 160 0 0 {name=l263 lab=p_ra0}
C {lab_pin.sym} 2120 190 0 0 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MNRAa W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l265 lab=rset}
C {lab_pin.sym} 2080 300 0 0 {name=l266 lab=uqb}
C {lab_pin.sym} 2120 330 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 410 0 0 {name=MNRAb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 380 0 0 {name=l269 lab=rset}
C {lab_pin.sym} 2080 410 0 0 {name=l270 lab=DNB}
C {lab_pin.sym} 2120 440 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 2120 410 0 0 {name=l272 lab=VSS}
T {gate loads that match uqb, dqb and UPB, DNB} 2340 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -900 0 0 {name=MPLD W=5.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -870 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 2380 -900 0 0 {name=l274 lab=dqb}
C {lab_pin.sym} 2420 -930 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 2420 -900 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -790 0 0 {name=MNLD W=2.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -820 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 2380 -790 0 0 {name=l278 lab=dqb}
C {lab_pin.sym} 2420 -760 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 2420 -790 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -680 0 0 {name=MPLU W=5.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -650 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 2380 -680 0 0 {name=l282 lab=UPB}
C {lab_pin.sym} 2420 -710 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 2420 -680 0 0 {name=l284 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -570 0 0 {name=MNLU W=2.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -600 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 2380 -570 0 0 {name=l286 lab=UPB}
C {lab_pin.sym} 2420 -540 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 2420 -570 0 0 {name=l288 lab=VSS}
T {OPEN flag, set by RST, cleared by FRST} 2640 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -900 0 0 {name=MPOL1a W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -870 0 0 {name=l289 lab=p_ol10}
C {lab_pin.sym} 2680 -900 0 0 {name=l290 lab=FRST}
C {lab_pin.sym} 2720 -930 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 2720 -900 0 0 {name=l292 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -790 0 0 {name=MPOL1b W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -760 0 0 {name=l293 lab=oq}
C {lab_pin.sym} 2680 -790 0 0 {name=l294 lab=oqb}
C {lab_pin.sym} 2720 -820 0 0 {name=l295 lab=p_ol10}
C {lab_pin.sym} 2720 -790 0 0 {name=l296 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -680 0 0 {name=MNOL1a W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -710 0 0 {name=l297 lab=oq}
C {lab_pin.sym} 2680 -680 0 0 {name=l298 lab=FRST}
C {lab_pin.sym} 2720 -650 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 2720 -680 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -570 0 0 {name=MNOL1b W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -600 0 0 {name=l301 lab=oq}
C {lab_pin.sym} 2680 -570 0 0 {name=l302 lab=oqb}
C {lab_pin.sym} 2720 -540 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 2720 -570 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -460 0 0 {name=MPOL2a W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 0 {name=l305 lab=p_ol20}
C {lab_pin.sym} 2680 -460 0 0 {name=l306 lab=rset}
C {lab_pin.sym} 2720 -490 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 2720 -460 0 0 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -350 0 0 {name=MPOL2b W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -320 0 0 {name=l309 lab=oqb}
C {lab_pin.sym} 2680 -350 0 0 {name=l310 lab=oq}
C {lab_pin.sym} 2720 -380 0 0 {name=l311 lab=p_ol20}
C {lab_pin.sym} 2720 -350 0 0 {name=l312 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -240 0 0 {name=MNOL2a W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -270 0 0 {name=l313 lab=oqb}
C {lab_pin.sym} 2680 -240 0 0 {name=l314 lab=rset}
C {lab_pin.sym} 2720 -210 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 2720 -240 0 0 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -130 0 0 {name=MNOL2b W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -160 0 0 {name=l317 lab=oqb}
C {lab_pin.sym} 2680 -130 0 0 {name=l318 lab=oq}
C {lab_pin.sym} 2720 -100 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 2720 -130 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -20 0 0 {name=MPO1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 10 0 0 {name=l321 lab=on1}
C {lab_pin.sym} 2680 -20 0 0 {name=l322 lab=oq}
C {lab_pin.sym} 2720 -50 0 0 {name=l323 lab=VDD}
C {lab_pin.sym} 2720 -20 0 0 {name=l324 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 90 0 0 {name=MNO1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 60 0 0 {name=l325 lab=on1}
C {lab_pin.sym} 2680 90 0 0 {name=l326 lab=oq}
C {lab_pin.sym} 2720 120 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 2720 90 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=MPO2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 230 0 0 {name=l329 lab=OPEN}
C {lab_pin.sym} 2680 200 0 0 {name=l330 lab=on1}
C {lab_pin.sym} 2720 170 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 2720 200 0 0 {name=l332 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 310 0 0 {name=MNO2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 280 0 0 {name=l333 lab=OPEN}
C {lab_pin.sym} 2680 310 0 0 {name=l334 lab=on1}
C {lab_pin.sym} 2720 340 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 2720 310 0 0 {name=l336 lab=VSS}
