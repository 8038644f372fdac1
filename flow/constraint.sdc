# ------------------------------------------------------------------------------
# constraint.sdc  --  khalba_testmode timing at 8 MHz
# ------------------------------------------------------------------------------

current_design khalba_testmode

set clk_period 125.0
set tester_ns  25.0

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator decision
# The comparator changes comp 0.2 ns after the rising edge at the fast corner
# and 3 ns after it at the slow corner; the falling edge captures it.
set_input_delay -clock clk -min 0.2 [get_ports comp]
set_input_delay -clock clk -max 3.0 [get_ports comp]

# tester inputs
set_input_delay -clock clk -min 0.0        [get_ports {rst_n test_en}]
set_input_delay -clock clk -max $tester_ns [get_ports {rst_n test_en}]

# DAC bit
# prbs goes to the retime block's falling-edge flip-flop
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports prbs]
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports prbs]

# tester outputs
set_output_delay -clock clk -min 0.0        [get_ports {above valid done}]
set_output_delay -clock clk -max $tester_ns [get_ports {above valid done}]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
