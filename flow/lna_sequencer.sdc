# Sequencer constraints: 32 MHz clock, asynchronous enable
current_design lna_sequencer

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % on-chip variation on cell delays
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay

# code_req and rst_n come from the chip's registers on the same clock. rst_n is released
# synchronously, so its path to the clear pins keeps its recovery and removal checks.
set sync_inputs [get_ports {code_req[*] rst_n}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $sync_inputs
set_input_delay -min 0.5 -clock clk $sync_inputs

# enable is asynchronous and has its own two-flop synchroniser. Its release is safe by
# design (only the first flop can change on the next edge), so none of its paths is timed.
set_input_delay 0 -clock clk [get_ports enable]
set_false_path -from [get_ports enable]

# code and pd drive kit buffers ahead of the DAC switches and the bias generator
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
