set clk_period 31.25

# follower bound
set follow_bound 2.0

create_clock -name clk -period $clk_period [get_ports clk]

set asynchronous [get_ports {en rst_n ref_ok ref_high}]
set quasi_static [get_ports {fc_cycles[*]}]
set followers [get_ports {bias_en fc clock_request}]
set outputs [all_outputs]

# drive and load
# every input comes through a kit buffer as in the benches. 10 fF covers the
# one kit buffer that bias_en and fc each drive in the amplifier, with its
# wire, and ready and clock_request get the same.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 $outputs

# port budgets
# half the period is left outside, to whatever samples ready.
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period / 2}] -clock clk [get_ports ready]
set_output_delay 0 -clock clk $followers

# asynchronous inputs
# the fall of en, rst_n or ref_ok clears registers without the clock, and
# their rise reaches only a synchroniser's first stage as data, since every
# other register holds its cleared state until the synchronised start. so
# recovery, removal and the paths through the cleared ready to the clock gate
# keep only a bound of one period, without a hold check.
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# outputs without the clock
# bias_en, fc and clock_request follow the asynchronous inputs through gates
# and the clears of released and ready, with no clock edge between, so a
# bound replaces their output delay. the same bound holds from the clock pin
# through the gated tree, released and ready.
set_max_delay $follow_bound -ignore_clock_latency -from $asynchronous -to $followers
set_max_delay $follow_bound -to $followers

# quasi-static fc_cycles
# it changes only while en is low, when every register is held clear and the
# clock gate is shut, so no path from it is ever exercised.
set_false_path -from $quasi_static

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
