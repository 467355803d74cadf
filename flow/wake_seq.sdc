set clk_period 31.25

# bias_en, fc and clock_request follow en, rst_n and ref_ok within this bound
set follow_bound 2.0

create_clock -name clk -period $clk_period [get_ports clk]

set asynchronous [get_ports {en rst_n ref_ok ref_high}]
set quasi_static [get_ports {fc_cycles[*]}]
set followers [get_ports {bias_en fc clock_request}]
set outputs [all_outputs]

# drive and load
# the benches drive every input through a kit buffer. bias_en and fc each
# drive one kit buffer in the amplifier; 10 fF covers that and its wire, and
# ready and clock_request get the same.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 $outputs

# port budgets
# half the period is left outside, to whatever samples ready.
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period / 2}] -clock clk [get_ports ready]
set_output_delay 0 -clock clk $followers

# en, rst_n, ref_ok and ref_high are asynchronous, and the fall of the first
# three clears registers without the clock. their rise reaches only a
# synchroniser's first stage as data, since every other register holds its
# cleared state until the synchronised start, so recovery, removal and the
# paths through the cleared ready to the clock gate keep only a bound of one
# period, without a hold check.
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# outputs without the clock
# bias_en, fc and clock_request follow the asynchronous inputs through gates
# and through the clears of released and ready, with no clock edge between,
# so their output delay is nil and a bound takes its place. the same bound
# holds from the clock's pin through the gated tree, released and ready.
set_max_delay $follow_bound -ignore_clock_latency -from $asynchronous -to $followers
set_max_delay $follow_bound -to $followers

# fc_cycles changes only while en is low, when every register is held clear
# and the clock gate is shut, so no path from it is ever exercised.
set_false_path -from $quasi_static

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
