* tdc_column: one converter column
.subckt tdc_column VDD VSS START STOP ARM FRST TM TM_SEL0 TM_SEL1 TM_SEL2 TM_SAME TM_DITHER0 TM_DITHER1 WIN
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 CNT0 CNT1 CNT2 CNT3 CNT4 SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7
+ VT0 VT1 VT2 VT3 VT4 VT5 VT6 VT7 VT8 VT9 VT10 VT11 VT12 VT13 VT14 VT15 VT16 VT17 VT18 VT19 VT20 VT21 VT22 VT23 DONE

xbias VDD VSS VBP VBPC VBN VPED tdc_bias

* coarse path
xres VDD VSS FRST ARM START STOP WIN TM TM_SEL0 TM_SEL1 TM_SEL2 TM_SAME TM_DITHER0 TM_DITHER1 CNT1
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7
+ SMPB0 SMPB1 SMPB2 SMPB3 SMPB4 SMPB5 SMPB6 SMPB7 RUN STOPS ST1 SP1 tdc_residue
xring VDD VSS RUN FRST PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 tdc_ring
xcnt VDD VSS FRST PH0 CNT0 CNT1 CNT2 CNT3 CNT4 tdc_counter

* STOP samplers: the arbiter with its latch sources precharged too (tdc_sampler)
xs0 VDD VSS STOPS PH0 PH4 SMP0 SMPB0 tdc_sampler
xs1 VDD VSS STOPS PH1 PH5 SMP1 SMPB1 tdc_sampler
xs2 VDD VSS STOPS PH2 PH6 SMP2 SMPB2 tdc_sampler
xs3 VDD VSS STOPS PH3 PH7 SMP3 SMPB3 tdc_sampler
xs4 VDD VSS STOPS PH4 PH0 SMP4 SMPB4 tdc_sampler
xs5 VDD VSS STOPS PH5 PH1 SMP5 SMPB5 tdc_sampler
xs6 VDD VSS STOPS PH6 PH2 SMP6 SMPB6 tdc_sampler
xs7 VDD VSS STOPS PH7 PH3 SMP7 SMPB7 tdc_sampler

* fine path
xta VDD VSS FRST ARM VBP VBPC VBN VPED ST1 SP1 ST2 SP2 tdc_ta
xvn VDD VSS ST2 SP2 VT0 VT1 VT2 VT3 VT4 VT5 VT6 VT7 VT8 VT9 VT10 VT11 VT12 VT13 VT14 VT15 VT16 VT17 VT18 VT19
+ VT20 VT21 VT22 VT23 DONE tdc_vernier
.ends tdc_column
