# Constraints of clkgen

current_design clkgen

# clock
create_clock -name clk -period 52.083 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_input_transition 0.2 [get_ports clk]
set_input_transition 0.5 [get_ports {rst_n auto missing}]
# ph1 and ph2 drive the tuner's switch gates directly, about 67 um and 203 um of gate width.
set_load 0.15 [get_ports ph1]
set_load 0.45 [get_ports ph2]
set_load 0.02 [get_ports {hold ready}]

# outputs
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# asynchronous inputs
# rst_n is asynchronous. After its release only the synchronisers' first stages can change, and run holds the rest at reset.
set_false_path -from [get_ports rst_n]
# auto is asynchronous and reaches only the first stage of auto_sync.
set_false_path -from [get_ports auto]
# missing only clears alive_sync and the ready counter, and alive_sync holds the counter clear for two edges after release.
set_false_path -from [get_ports missing]
