* Rig of the near-tick and steady-tick benches: the whole column, every input from a
* sky130_fd_sc_hd__buf_2 and every output into one buf_2 input and 2 fF, the most that the
* datasheet's Ports section allows. The deck supplies VDD, VSS and every source named *_src.
.include $ROOT/spice/tdc_ring.sp
.include $ROOT/spice/tdc_counter.sp
.include $ROOT/spice/tdc_ta.sp
.include $ROOT/spice/tdc_vernier.sp
.include $ROOT/spice/tdc_column.sp

* inputs
xbfrst frst_src VSS VSS VDD VDD FRST sky130_fd_sc_hd__buf_2
xbarm arm_src VSS VSS VDD VDD ARM sky130_fd_sc_hd__buf_2
xbstart start_src VSS VSS VDD VDD START sky130_fd_sc_hd__buf_2
xbstop stop_src VSS VSS VDD VDD STOP sky130_fd_sc_hd__buf_2
xbtm tm_src VSS VSS VDD VDD TM sky130_fd_sc_hd__buf_2
xbsel0 sel0_src VSS VSS VDD VDD TM_SEL0 sky130_fd_sc_hd__buf_2
xbsel1 sel1_src VSS VSS VDD VDD TM_SEL1 sky130_fd_sc_hd__buf_2
xbsel2 sel2_src VSS VSS VDD VDD TM_SEL2 sky130_fd_sc_hd__buf_2
xbsame same_src VSS VSS VDD VDD TM_SAME sky130_fd_sc_hd__buf_2
xbdith0 dith0_src VSS VSS VDD VDD TM_DITHER0 sky130_fd_sc_hd__buf_2
xbdith1 dith1_src VSS VSS VDD VDD TM_DITHER1 sky130_fd_sc_hd__buf_2
xbwin win_src VSS VSS VDD VDD WIN sky130_fd_sc_hd__buf_2

xcol VDD VSS START STOP ARM FRST TM TM_SEL0 TM_SEL1 TM_SEL2 TM_SAME TM_DITHER0 TM_DITHER1 WIN
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 CNT0 CNT1 CNT2 CNT3 CNT4 SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7
+ VT0 VT1 VT2 VT3 VT4 VT5 VT6 VT7 VT8 VT9 VT10 VT11 VT12 VT13 VT14 VT15 VT16 VT17 VT18 VT19 VT20 VT21
+ VT22 VT23 DONE tdc_column

* outputs: one buf_2 input and 2 fF of wire each
.subckt near_tick_load VDD VSS A
xb A VSS VSS VDD VDD y sky130_fd_sc_hd__buf_2
cw A VSS 2f
.ends near_tick_load
xl_ph0 VDD VSS PH0 near_tick_load
xl_ph1 VDD VSS PH1 near_tick_load
xl_ph2 VDD VSS PH2 near_tick_load
xl_ph3 VDD VSS PH3 near_tick_load
xl_ph4 VDD VSS PH4 near_tick_load
xl_ph5 VDD VSS PH5 near_tick_load
xl_ph6 VDD VSS PH6 near_tick_load
xl_ph7 VDD VSS PH7 near_tick_load
xl_cnt0 VDD VSS CNT0 near_tick_load
xl_cnt1 VDD VSS CNT1 near_tick_load
xl_cnt2 VDD VSS CNT2 near_tick_load
xl_cnt3 VDD VSS CNT3 near_tick_load
xl_cnt4 VDD VSS CNT4 near_tick_load
xl_smp0 VDD VSS SMP0 near_tick_load
xl_smp1 VDD VSS SMP1 near_tick_load
xl_smp2 VDD VSS SMP2 near_tick_load
xl_smp3 VDD VSS SMP3 near_tick_load
xl_smp4 VDD VSS SMP4 near_tick_load
xl_smp5 VDD VSS SMP5 near_tick_load
xl_smp6 VDD VSS SMP6 near_tick_load
xl_smp7 VDD VSS SMP7 near_tick_load
xl_vt0 VDD VSS VT0 near_tick_load
xl_vt1 VDD VSS VT1 near_tick_load
xl_vt2 VDD VSS VT2 near_tick_load
xl_vt3 VDD VSS VT3 near_tick_load
xl_vt4 VDD VSS VT4 near_tick_load
xl_vt5 VDD VSS VT5 near_tick_load
xl_vt6 VDD VSS VT6 near_tick_load
xl_vt7 VDD VSS VT7 near_tick_load
xl_vt8 VDD VSS VT8 near_tick_load
xl_vt9 VDD VSS VT9 near_tick_load
xl_vt10 VDD VSS VT10 near_tick_load
xl_vt11 VDD VSS VT11 near_tick_load
xl_vt12 VDD VSS VT12 near_tick_load
xl_vt13 VDD VSS VT13 near_tick_load
xl_vt14 VDD VSS VT14 near_tick_load
xl_vt15 VDD VSS VT15 near_tick_load
xl_vt16 VDD VSS VT16 near_tick_load
xl_vt17 VDD VSS VT17 near_tick_load
xl_vt18 VDD VSS VT18 near_tick_load
xl_vt19 VDD VSS VT19 near_tick_load
xl_vt20 VDD VSS VT20 near_tick_load
xl_vt21 VDD VSS VT21 near_tick_load
xl_vt22 VDD VSS VT22 near_tick_load
xl_vt23 VDD VSS VT23 near_tick_load
xl_done VDD VSS DONE near_tick_load
