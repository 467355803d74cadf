* ngspice lower-cases sim_args, so simmer.deck links the image named here under
* $ROOT into the run folder under a lower-case name.

.subckt wake_seq_pair_cosim clk en en_held rst_n fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0
+ bias_en fc ready bias_en_held fc_held ready_held vdd vss

* input thresholds
ainputs [%vd(clk vss) %vd(en vss) %vd(en_held vss) %vd(rst_n vss)
+ %vd(fc_cycles3 vss) %vd(fc_cycles2 vss) %vd(fc_cycles1 vss) %vd(fc_cycles0 vss)]
+ [clk_d en_d en_held_d rst_n_d fc_cycles3_d fc_cycles2_d fc_cycles1_d fc_cycles0_d] pair_threshold
.model pair_threshold adc_bridge in_low={vdd/2} in_high={vdd/2}

* sequencers
asequencer [clk_d en_d en_held_d rst_n_d fc_cycles3_d fc_cycles2_d fc_cycles1_d fc_cycles0_d]
+ [bias_en_d fc_d ready_d bias_en_held_d fc_held_d ready_held_d] pair_icarus
.model pair_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wake_seq_pair.vvp"]

* output levels, unknown at mid-rail so that it shows
aoutputs [bias_en_d fc_d ready_d bias_en_held_d fc_held_d ready_held_d]
+ [%vd(bias_en vss) %vd(fc vss) %vd(ready vss) %vd(bias_en_held vss) %vd(fc_held vss) %vd(ready_held vss)] pair_level
.model pair_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

.ends wake_seq_pair_cosim
