current_design ldo_test_ctrl

# VIRTUAL CLOCK
# The logic has no clock. A 100 ns virtual clock bounds every pin-to-output path far below the
# test block's tap delay (at least 100 us) and the tester's pin steps.
create_clock -name tester -period 100

set inputs [all_inputs]
set outputs [all_outputs]

# PORT BUDGETS
set_input_delay -clock tester -max 20 $inputs
set_input_delay -clock tester -min 0 $inputs
set_output_delay -clock tester -max 20 $outputs
set_output_delay -clock tester -min 0 $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs   ;# gates of the test block's switches and delay

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
