# Sequencer timing at the macro's 100 MHz clock
current_design baril_sequencer

set clock_period 10.0
set io_delay 2.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# req, we and ret_req leave processor flops on the same clock, and cen_n and wen_n are sampled by the
# macro at the next rising edge. rst_n is timed like any other input.
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

# 5 % on-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
