# SAR control constraints

set clk_period 83.333
set half_period [expr {$clk_period / 2}]

# Conversion clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Input edges
set_input_transition 0.5 [all_inputs]

# Decision from the latch
# The latch evaluates on the rising edge and the falling edge half a cycle later
# registers its decision, so cmp is timed from the rising edge. The latch may
# take up to 35 ns of that half cycle to resolve an input near its threshold.
set_input_delay -clock clk -max 35 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# Reset
# The release of rst_n is not timed. While started is low, every falling-edge
# register loads its own reset value, so only started can see the release
# close to its edge, and it then has half a cycle to settle before any
# falling-edge register reads it.
set_false_path -from [get_ports rst_n]

# Outputs into the macro
# Budgets count from the clk pin, because the latch clock and the sampler
# phases branch off clk ahead of this block's clock tree. Every output must
# settle within 3 ns of the edge that launches it, rising or falling, and must
# not change ahead of that edge. The load is the gates of the MSB predriver
# and about 250 um of wire to the arrays.
set output_budget 3
set outputs [all_outputs]
set_load 0.05 $outputs
set_output_delay -clock clk -max [expr {$half_period - $output_budget}] $outputs
set_output_delay -clock clk -min 0 $outputs
set_output_delay -clock clk -clock_fall -max [expr {$half_period - $output_budget}] -add_delay $outputs
set_output_delay -clock clk -clock_fall -min 0 -add_delay $outputs
