* Coarse path as tdc_column wires it, with the phase detector on ST1 and SP1
.include $ROOT/spice/tdc_ring.sp
.include $ROOT/spice/tdc_counter.sp

vdd VDD 0 {vdd}
vss VSS 0 0

* controls through kit buffers
xbfrst frst_in VSS VSS VDD VDD FRST sky130_fd_sc_hd__buf_2
xbarm arm_in VSS VSS VDD VDD ARM sky130_fd_sc_hd__buf_2
xbtm tm_in VSS VSS VDD VDD TM sky130_fd_sc_hd__buf_2
xbsel0 sel0_in VSS VSS VDD VDD TM_SEL0 sky130_fd_sc_hd__buf_2
xbsel1 sel1_in VSS VSS VDD VDD TM_SEL1 sky130_fd_sc_hd__buf_2
xbsel2 sel2_in VSS VSS VDD VDD TM_SEL2 sky130_fd_sc_hd__buf_2
xbsame same_in VSS VSS VDD VDD TM_SAME sky130_fd_sc_hd__buf_2
xbdith0 dither0_in VSS VSS VDD VDD TM_DITHER0 sky130_fd_sc_hd__buf_2
xbdith1 dither1_in VSS VSS VDD VDD TM_DITHER1 sky130_fd_sc_hd__buf_2
xbwin win_in VSS VSS VDD VDD WIN sky130_fd_sc_hd__buf_2

* SPAD inputs, source impedance and pad load as in the column rig
rstart start_in START 500
cstart START 0 10f
rstop stop_in STOP 500
cstop STOP 0 10f

xbias VDD VSS VBP VBPC VBN VPED tdc_bias
xres VDD VSS FRST ARM START STOP WIN TM TM_SEL0 TM_SEL1 TM_SEL2 TM_SAME TM_DITHER0 TM_DITHER1 CNT1
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7
+ SMPB0 SMPB1 SMPB2 SMPB3 SMPB4 SMPB5 SMPB6 SMPB7 RUN STOPS ST1 SP1 tdc_residue
xring VDD VSS RUN FRST PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 tdc_ring
xcnt VDD VSS FRST PH0 CNT0 CNT1 CNT2 CNT3 CNT4 tdc_counter
xs0 VDD VSS STOPS PH0 PH4 SMP0 SMPB0 tdc_sampler
xs1 VDD VSS STOPS PH1 PH5 SMP1 SMPB1 tdc_sampler
xs2 VDD VSS STOPS PH2 PH6 SMP2 SMPB2 tdc_sampler
xs3 VDD VSS STOPS PH3 PH7 SMP3 SMPB3 tdc_sampler
xs4 VDD VSS STOPS PH4 PH0 SMP4 SMPB4 tdc_sampler
xs5 VDD VSS STOPS PH5 PH1 SMP5 SMPB5 tdc_sampler
xs6 VDD VSS STOPS PH6 PH2 SMP6 SMPB6 tdc_sampler
xs7 VDD VSS STOPS PH7 PH3 SMP7 SMPB7 tdc_sampler

* ST1 and SP1 drive the amplifier's phase detector
xpd VDD VSS FRST VBP ST1 SP1 up upb dn dnb pd_run pd_runb pd_open tdc_pd
