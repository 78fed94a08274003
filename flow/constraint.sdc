current_design voust_ctrl

set clk_period 10.0

# the datasheet's setup and hold of every input, from CLK rising at its pin
set input_setup 1.0
set input_hold 0.5

# outputs settle 0.2 ns before CLK rises; 20 fF holds the largest load (11 um of gate on CEQ in the
# timing block) and its wire
set output_settle 0.2
set output_load 0.020

create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PCH_N is low whenever CLK rises, so CLK alone closes the latches and PCH_N only delays their opening
set_case_analysis 0 [get_ports PCH_N]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]

# inputs
set inputs [get_ports {CE WE A[*] D[*] RST_N}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK PCH_N CE WE A[*] D[*] RST_N}]
set_input_delay -clock clk -max [expr {$clk_period - $input_setup}] $inputs
set_input_delay -clock clk -min $input_hold $inputs

# CEQ meets CLK in the timing block's first gate, and AQ must settle in the decoder ahead of WLEN
set_load $output_load [all_outputs]
set_output_delay -clock clk -max $output_settle [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
