.subckt wake_seq_cosim clk rst_n fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 en ref_ok ref_high
+ bias_en fc ready clock_request vdd vss

* input thresholds
ainputs [%vd(clk vss) %vd(rst_n vss)
+ %vd(fc_cycles3 vss) %vd(fc_cycles2 vss) %vd(fc_cycles1 vss) %vd(fc_cycles0 vss)
+ %vd(en vss) %vd(ref_ok vss) %vd(ref_high vss)]
+ [clk_d rst_n_d fc_cycles3_d fc_cycles2_d fc_cycles1_d fc_cycles0_d en_d ref_ok_d ref_high_d] sequencer_threshold
.model sequencer_threshold adc_bridge in_low={vdd/2} in_high={vdd/2}

* sequencer image
* each bracket list starts at the most significant bit of the image's vector, so clk is
* inputs[8] and bias_en outputs[3]
asequencer [clk_d rst_n_d fc_cycles3_d fc_cycles2_d fc_cycles1_d fc_cycles0_d en_d ref_ok_d ref_high_d]
+ [bias_en_d fc_d ready_d clock_request_d] sequencer_icarus
* ngspice lowers the case of sim_args, so simmer.deck links the image under $ROOT into the
* run folder under a lower-case name
.model sequencer_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wake_seq.vvp"]

* output levels
* an unknown output sits at mid-rail, so that it shows
aoutputs [bias_en_d fc_d ready_d clock_request_d]
+ [%vd(bias_en vss) %vd(fc vss) %vd(ready vss) %vd(clock_request vss)] sequencer_level
.model sequencer_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

.ends wake_seq_cosim
