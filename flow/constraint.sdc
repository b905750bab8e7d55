# tdc_ctrl at 100 MHz

current_design tdc_ctrl

set period 10.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 0.15 [get_clocks CLK]

# the sign-off derate, so that repair sees it too
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set column_inputs [get_ports {DONE PH[*] CNT[*] SMP[*] VT[*]}]
set column_state [get_ports {PH[*] CNT[*] SMP[*] VT[*]}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_load 0.01 [all_outputs]

# RST_N comes from the tester on CLK, so its release is timed as recovery and removal
set_input_delay -clock CLK -max 2.0 [get_ports RST_N]
set_input_delay -clock CLK -min 0.1 [get_ports RST_N]

# The column's pins have no timing relation to CLK. DONE and CNT[4] feed synchronisers.
# The rest is loaded at least three cycles after DONE rises and has settled before it,
# so two periods bound it. None of them has a hold check.
set_max_delay $period -from [get_ports DONE]
set_max_delay [expr {2 * $period}] -from $column_state
set_false_path -hold -from $column_inputs

# MODE goes through a synchroniser like DONE. SLOT is a setting that the tester holds while the column runs.
set_max_delay $period -from [get_ports MODE]
set_false_path -hold -from [get_ports MODE]
set_false_path -from [get_ports {SLOT[*]}]

# the column's kit buffers
set_output_delay -clock CLK -max 2.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# CODE and CRS load four cycles after capture, and no source of the code arithmetic
# changes in between
set code_sources [get_cells {n_frozen* p_frozen* p_stop* fine_held* KQ* F0Q*}]
set code_sinks [get_cells {CODE* CRS*}]
set_multicycle_path 4 -setup -from $code_sources -to $code_sinks
set_multicycle_path 3 -hold -from $code_sources -to $code_sinks
