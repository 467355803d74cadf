set clk_period 31.25

create_clock -name clk -period $clk_period [get_ports clk]

set asynchronous [get_ports {en rst_n ref_ok}]
set quasi_static [get_ports {fc_cycles[*]}]
set outputs [all_outputs]

# drive and load
# the benches drive every input through a kit buffer. bias_en and fc each
# drive one kit buffer in the amplifier; 10 fF covers that and its wire, and
# ready gets the same.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 $outputs

# port budgets
# half the period is left outside, to the switch drivers and to whatever
# samples ready.
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period / 2}] -clock clk $outputs

# en, rst_n and ref_ok are asynchronous, and their fall clears registers
# without the clock. their rise reaches only a synchroniser's first stage as
# data, since every other register holds its cleared state until the
# synchronised start, so recovery, removal and the paths through the cleared
# ready to the clock gate keep only a bound of one period, without a hold check.
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# fc_cycles changes only while en is low, when every register is held clear
# and the clock gate is shut, so no path from it is ever exercised.
set_false_path -from $quasi_static

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
