* tdc_ctrl co-simulated in Icarus, driving the column through kit buffers

.subckt tdc_ctrl_cosim VDD VSS RST_N MODE ARM FRST TM TM_SEL2 TM_SEL1 TM_SEL0 TM_SAME TM_DITHER1
+ TM_DITHER0 WIN DONE PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 CNT4 CNT3 CNT2 CNT1 CNT0 SMP7 SMP6 SMP5 SMP4
+ SMP3 SMP2 SMP1 SMP0 VT23 VT22 VT21 VT20 VT19 VT18 VT17 VT16 VT15 VT14 VT13 VT12 VT11 VT10 VT9 VT8
+ VT7 VT6 VT5 VT4 VT3 VT2 VT1 VT0 slot=100

* Bench clock, 100 MHz, rising at 5 ns + k*10 ns. Only the controller uses it, so it is made on
* the digital side: its edges are exact, and the analog solver never has to find them. A sine
* through a bridge was seen up to one time step late, which moved ARM with the solver options.
.model ctrl_clock d_osc cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p
aclock VSS d_clk ctrl_clock

* column state and bench inputs
* The bridges assume VSS is ground.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ain_bench [RST_N MODE] [d_rst_n d_mode] ctrl_in
ain_state [DONE PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 CNT4 CNT3 CNT2 CNT1 CNT0 SMP7 SMP6 SMP5 SMP4 SMP3
+ SMP2 SMP1 SMP0 VT23 VT22 VT21 VT20 VT19 VT18 VT17 VT16 VT15 VT14 VT13 VT12 VT11 VT10 VT9 VT8 VT7
+ VT6 VT5 VT4 VT3 VT2 VT1 VT0] [d_done d_ph_7 d_ph_6 d_ph_5 d_ph_4 d_ph_3 d_ph_2 d_ph_1 d_ph_0
+ d_cnt_4 d_cnt_3 d_cnt_2 d_cnt_1 d_cnt_0 d_smp_7 d_smp_6 d_smp_5 d_smp_4 d_smp_3 d_smp_2 d_smp_1
+ d_smp_0 d_vt_23 d_vt_22 d_vt_21 d_vt_20 d_vt_19 d_vt_18 d_vt_17 d_vt_16 d_vt_15 d_vt_14 d_vt_13
+ d_vt_12 d_vt_11 d_vt_10 d_vt_9 d_vt_8 d_vt_7 d_vt_6 d_vt_5 d_vt_4 d_vt_3 d_vt_2 d_vt_1 d_vt_0]
+ ctrl_in

* slot length
.model ctrl_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
vslot7 slot_level7 VSS {floor(slot/128) - 2*floor(slot/256)}
vslot6 slot_level6 VSS {floor(slot/64) - 2*floor(slot/128)}
vslot5 slot_level5 VSS {floor(slot/32) - 2*floor(slot/64)}
vslot4 slot_level4 VSS {floor(slot/16) - 2*floor(slot/32)}
vslot3 slot_level3 VSS {floor(slot/8) - 2*floor(slot/16)}
vslot2 slot_level2 VSS {floor(slot/4) - 2*floor(slot/8)}
vslot1 slot_level1 VSS {floor(slot/2) - 2*floor(slot/4)}
vslot0 slot_level0 VSS {floor(slot/1) - 2*floor(slot/2)}
ain_slot [slot_level7 slot_level6 slot_level5 slot_level4 slot_level3 slot_level2 slot_level1
+ slot_level0] [d_slot_7 d_slot_6 d_slot_5 d_slot_4 d_slot_3 d_slot_2 d_slot_1 d_slot_0] ctrl_level

* controller, built with -DCOSIM: KQ leaves as KQ_HI and KQ_LO, in the same pin order
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tdc_ctrl.vvp"] delay=1n
actrl [d_clk d_rst_n d_mode d_slot_7 d_slot_6 d_slot_5 d_slot_4 d_slot_3 d_slot_2 d_slot_1 d_slot_0
+ d_done d_ph_7 d_ph_6 d_ph_5 d_ph_4 d_ph_3 d_ph_2 d_ph_1 d_ph_0 d_cnt_4 d_cnt_3 d_cnt_2 d_cnt_1
+ d_cnt_0 d_smp_7 d_smp_6 d_smp_5 d_smp_4 d_smp_3 d_smp_2 d_smp_1 d_smp_0 d_vt_23 d_vt_22 d_vt_21
+ d_vt_20 d_vt_19 d_vt_18 d_vt_17 d_vt_16 d_vt_15 d_vt_14 d_vt_13 d_vt_12 d_vt_11 d_vt_10 d_vt_9
+ d_vt_8 d_vt_7 d_vt_6 d_vt_5 d_vt_4 d_vt_3 d_vt_2 d_vt_1 d_vt_0] [d_arm d_frst d_tm d_tm_sel_2
+ d_tm_sel_1 d_tm_sel_0 d_tm_same d_tm_dither_1 d_tm_dither_0 d_win d_code_14 d_code_13 d_code_12
+ d_code_11 d_code_10 d_code_9 d_code_8 d_code_7 d_code_6 d_code_5 d_code_4 d_code_3 d_code_2
+ d_code_1 d_code_0 d_valid d_hit d_crs_12 d_crs_11 d_crs_10 d_crs_9 d_crs_8 d_crs_7 d_crs_6 d_crs_5
+ d_crs_4 d_crs_3 d_crs_2 d_crs_1 d_crs_0 d_fine_4 d_fine_3 d_fine_2 d_fine_1 d_fine_0 d_nwin_13
+ d_nwin_12 d_nwin_11 d_nwin_10 d_nwin_9 d_nwin_8 d_nwin_7 d_nwin_6 d_nwin_5 d_nwin_4 d_nwin_3
+ d_nwin_2 d_nwin_1 d_nwin_0 d_kq_63 d_kq_62 d_kq_61 d_kq_60 d_kq_59 d_kq_58 d_kq_57 d_kq_56 d_kq_55
+ d_kq_54 d_kq_53 d_kq_52 d_kq_51 d_kq_50 d_kq_49 d_kq_48 d_kq_47 d_kq_46 d_kq_45 d_kq_44 d_kq_43
+ d_kq_42 d_kq_41 d_kq_40 d_kq_39 d_kq_38 d_kq_37 d_kq_36 d_kq_35 d_kq_34 d_kq_33 d_kq_32 d_kq_31
+ d_kq_30 d_kq_29 d_kq_28 d_kq_27 d_kq_26 d_kq_25 d_kq_24 d_kq_23 d_kq_22 d_kq_21 d_kq_20 d_kq_19
+ d_kq_18 d_kq_17 d_kq_16 d_kq_15 d_kq_14 d_kq_13 d_kq_12 d_kq_11 d_kq_10 d_kq_9 d_kq_8 d_kq_7
+ d_kq_6 d_kq_5 d_kq_4 d_kq_3 d_kq_2 d_kq_1 d_kq_0 d_f0q_6 d_f0q_5 d_f0q_4 d_f0q_3 d_f0q_2 d_f0q_1
+ d_f0q_0 d_tvalid d_terr] ctrl_rtl

* control pins
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p
aout [d_arm d_frst d_tm d_tm_sel_2 d_tm_sel_1 d_tm_sel_0 d_tm_same d_tm_dither_1 d_tm_dither_0
+ d_win] [arm_drive frst_drive tm_drive tm_sel2_drive tm_sel1_drive tm_sel0_drive tm_same_drive
+ tm_dither1_drive tm_dither0_drive win_drive] ctrl_out
xbuf_arm arm_drive VSS VSS VDD VDD ARM sky130_fd_sc_hd__buf_2
xbuf_frst frst_drive VSS VSS VDD VDD FRST sky130_fd_sc_hd__buf_2
xbuf_tm tm_drive VSS VSS VDD VDD TM sky130_fd_sc_hd__buf_2
xbuf_tm_sel2 tm_sel2_drive VSS VSS VDD VDD TM_SEL2 sky130_fd_sc_hd__buf_2
xbuf_tm_sel1 tm_sel1_drive VSS VSS VDD VDD TM_SEL1 sky130_fd_sc_hd__buf_2
xbuf_tm_sel0 tm_sel0_drive VSS VSS VDD VDD TM_SEL0 sky130_fd_sc_hd__buf_2
xbuf_tm_same tm_same_drive VSS VSS VDD VDD TM_SAME sky130_fd_sc_hd__buf_2
xbuf_tm_dither1 tm_dither1_drive VSS VSS VDD VDD TM_DITHER1 sky130_fd_sc_hd__buf_2
xbuf_tm_dither0 tm_dither0_drive VSS VSS VDD VDD TM_DITHER0 sky130_fd_sc_hd__buf_2
xbuf_win win_drive VSS VSS VDD VDD WIN sky130_fd_sc_hd__buf_2
.ends tdc_ctrl_cosim

* ngspice lowers trtol to 1 in every deck that holds an XSPICE device, whatever .option says,
* unless xtrtol is set. We pass on a trtol the deck names, so that a run with the controller gets
* the options it asks for. A deck that names none keeps trtol 1.
.control
if $?trtol
  set xtrtol = $trtol
end

* digital nodes to record, for an instance named xctrl
* eprvcd takes at most 93 nodes, hence two lists and two files.
set ctrl_vcd_codes = ( xctrl.d_done xctrl.d_arm xctrl.d_frst xctrl.d_tm xctrl.d_tm_sel_2
+ xctrl.d_tm_sel_1 xctrl.d_tm_sel_0 xctrl.d_tm_same xctrl.d_tm_dither_1 xctrl.d_tm_dither_0
+ xctrl.d_win xctrl.d_code_14 xctrl.d_code_13 xctrl.d_code_12 xctrl.d_code_11 xctrl.d_code_10
+ xctrl.d_code_9 xctrl.d_code_8 xctrl.d_code_7 xctrl.d_code_6 xctrl.d_code_5 xctrl.d_code_4
+ xctrl.d_code_3 xctrl.d_code_2 xctrl.d_code_1 xctrl.d_code_0 xctrl.d_valid xctrl.d_hit
+ xctrl.d_crs_12 xctrl.d_crs_11 xctrl.d_crs_10 xctrl.d_crs_9 xctrl.d_crs_8 xctrl.d_crs_7
+ xctrl.d_crs_6 xctrl.d_crs_5 xctrl.d_crs_4 xctrl.d_crs_3 xctrl.d_crs_2 xctrl.d_crs_1 xctrl.d_crs_0
+ xctrl.d_fine_4 xctrl.d_fine_3 xctrl.d_fine_2 xctrl.d_fine_1 xctrl.d_fine_0 )
set ctrl_vcd_tests = ( xctrl.d_nwin_13 xctrl.d_nwin_12 xctrl.d_nwin_11 xctrl.d_nwin_10
+ xctrl.d_nwin_9 xctrl.d_nwin_8 xctrl.d_nwin_7 xctrl.d_nwin_6 xctrl.d_nwin_5 xctrl.d_nwin_4
+ xctrl.d_nwin_3 xctrl.d_nwin_2 xctrl.d_nwin_1 xctrl.d_nwin_0 xctrl.d_kq_63 xctrl.d_kq_62
+ xctrl.d_kq_61 xctrl.d_kq_60 xctrl.d_kq_59 xctrl.d_kq_58 xctrl.d_kq_57 xctrl.d_kq_56 xctrl.d_kq_55
+ xctrl.d_kq_54 xctrl.d_kq_53 xctrl.d_kq_52 xctrl.d_kq_51 xctrl.d_kq_50 xctrl.d_kq_49 xctrl.d_kq_48
+ xctrl.d_kq_47 xctrl.d_kq_46 xctrl.d_kq_45 xctrl.d_kq_44 xctrl.d_kq_43 xctrl.d_kq_42 xctrl.d_kq_41
+ xctrl.d_kq_40 xctrl.d_kq_39 xctrl.d_kq_38 xctrl.d_kq_37 xctrl.d_kq_36 xctrl.d_kq_35 xctrl.d_kq_34
+ xctrl.d_kq_33 xctrl.d_kq_32 xctrl.d_kq_31 xctrl.d_kq_30 xctrl.d_kq_29 xctrl.d_kq_28 xctrl.d_kq_27
+ xctrl.d_kq_26 xctrl.d_kq_25 xctrl.d_kq_24 xctrl.d_kq_23 xctrl.d_kq_22 xctrl.d_kq_21 xctrl.d_kq_20
+ xctrl.d_kq_19 xctrl.d_kq_18 xctrl.d_kq_17 xctrl.d_kq_16 xctrl.d_kq_15 xctrl.d_kq_14 xctrl.d_kq_13
+ xctrl.d_kq_12 xctrl.d_kq_11 xctrl.d_kq_10 xctrl.d_kq_9 xctrl.d_kq_8 xctrl.d_kq_7 xctrl.d_kq_6
+ xctrl.d_kq_5 xctrl.d_kq_4 xctrl.d_kq_3 xctrl.d_kq_2 xctrl.d_kq_1 xctrl.d_kq_0 xctrl.d_f0q_6
+ xctrl.d_f0q_5 xctrl.d_f0q_4 xctrl.d_f0q_3 xctrl.d_f0q_2 xctrl.d_f0q_1 xctrl.d_f0q_0 xctrl.d_tvalid
+ xctrl.d_terr )
.endc
