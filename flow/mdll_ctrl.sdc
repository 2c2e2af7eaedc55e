# Lamtic control logic constraints
# asap7's Liberty counts in ps and fF, so every time here is in ps.
current_design mdll_ctrl

# reference clock at 500 MHz
set clk_period 2000
create_clock -name ref -period $clk_period [get_ports ref]

# budget a fifth of the period outside the block on each side
set io_fraction 0.2
set inputs [delete_from_list [all_inputs] [get_ports ref]]
set_input_delay  [expr {$clk_period * $io_fraction}] -clock ref $inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock ref [all_outputs]

# load every output with 2 fF
set_load 2.0 [all_outputs]
