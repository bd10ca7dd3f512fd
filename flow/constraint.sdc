current_design ptk_trim_search

# reference clock, 1.048576 MHz
set clk_period 953.674
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]

# tester inputs and outputs
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk_ref [get_ports {rst_n start osc}]
set_output_delay $io_delay -clock clk_ref [get_ports {trim[*] done}]

# The oscillator runs with no phase relation to clk_ref, so no path from osc into the first
# synchroniser flop is timed. The second flop gives a metastable first stage a whole reference
# period to settle.
set_false_path -from [get_ports osc]
