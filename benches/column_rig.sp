* Column rig: tdc_column driven by the co-simulated controller. The deck supplies VDD, VSS, MODE,
* the SPAD sources start_src and stop_src, and .param slot.
.include $ROOT/spice/tdc_ring.sp
.include $ROOT/spice/tdc_counter.sp
.include $ROOT/spice/tdc_ta.sp
.include $ROOT/spice/tdc_vernier.sp
.include $ROOT/spice/tdc_column.sp
.include $ROOT/benches/ctrl_harness.sp

xctrl VDD VSS RST_N MODE ARM FRST TM TM_SEL2 TM_SEL1 TM_SEL0 TM_SAME TM_DITHER1 TM_DITHER0 WIN DONE
+ PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 CNT4 CNT3 CNT2 CNT1 CNT0 SMP7 SMP6 SMP5 SMP4 SMP3 SMP2 SMP1 SMP0
+ VT23 VT22 VT21 VT20 VT19 VT18 VT17 VT16 VT15 VT14 VT13 VT12 VT11 VT10 VT9 VT8 VT7 VT6 VT5 VT4 VT3
+ VT2 VT1 VT0 tdc_ctrl_cosim slot={slot}

xcol VDD VSS START STOP ARM FRST TM TM_SEL0 TM_SEL1 TM_SEL2 TM_SAME TM_DITHER0 TM_DITHER1 WIN
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 CNT0 CNT1 CNT2 CNT3 CNT4 SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7
+ VT0 VT1 VT2 VT3 VT4 VT5 VT6 VT7 VT8 VT9 VT10 VT11 VT12 VT13 VT14 VT15 VT16 VT17 VT18 VT19 VT20 VT21
+ VT22 VT23 DONE tdc_column

vrst RST_N 0 pwl(0 0 22n 0 22.1n {vdd})

* SPAD front end: source impedance and pad load ahead of each input buffer
rstart start_src START 500
cstart START 0 10f
rstop stop_src STOP 500
cstop STOP 0 10f
