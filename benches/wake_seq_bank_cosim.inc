* ngspice lower-cases sim_args, so simmer.deck links the image named here under
* $ROOT into the run folder under a lower-case name.
* the first node of each bracket list is the most significant bit of the
* image's vector: inputs[13] is clk, inputs[12] rst_n, inputs[11:8] fc_cycles,
* then en and ref_ok of copies 0 to 3 from inputs[7] down. outputs[11:9] are
* bias_en, fc and ready of copy 0, and so on down to copy 3 in outputs[2:0].

.subckt wake_seq_bank_cosim clk rst_n fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0
+ en0 ref_ok0 en1 ref_ok1 en2 ref_ok2 en3 ref_ok3
+ bias_en0 fc0 ready0 bias_en1 fc1 ready1 bias_en2 fc2 ready2 bias_en3 fc3 ready3 vdd vss

* input thresholds
ainputs [%vd(clk vss) %vd(rst_n vss)
+ %vd(fc_cycles3 vss) %vd(fc_cycles2 vss) %vd(fc_cycles1 vss) %vd(fc_cycles0 vss)
+ %vd(en0 vss) %vd(ref_ok0 vss) %vd(en1 vss) %vd(ref_ok1 vss)
+ %vd(en2 vss) %vd(ref_ok2 vss) %vd(en3 vss) %vd(ref_ok3 vss)]
+ [clk_d rst_n_d fc_cycles3_d fc_cycles2_d fc_cycles1_d fc_cycles0_d
+ en0_d ref_ok0_d en1_d ref_ok1_d en2_d ref_ok2_d en3_d ref_ok3_d] bank_threshold
.model bank_threshold adc_bridge in_low={vdd/2} in_high={vdd/2}

* sequencers
asequencer [clk_d rst_n_d fc_cycles3_d fc_cycles2_d fc_cycles1_d fc_cycles0_d
+ en0_d ref_ok0_d en1_d ref_ok1_d en2_d ref_ok2_d en3_d ref_ok3_d]
+ [bias_en0_d fc0_d ready0_d bias_en1_d fc1_d ready1_d
+ bias_en2_d fc2_d ready2_d bias_en3_d fc3_d ready3_d] bank_icarus
.model bank_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wake_seq_bank.vvp"]

* output levels, unknown at mid-rail so that it shows
aoutputs [bias_en0_d fc0_d ready0_d bias_en1_d fc1_d ready1_d
+ bias_en2_d fc2_d ready2_d bias_en3_d fc3_d ready3_d]
+ [%vd(bias_en0 vss) %vd(fc0 vss) %vd(ready0 vss) %vd(bias_en1 vss) %vd(fc1 vss) %vd(ready1 vss)
+ %vd(bias_en2 vss) %vd(fc2 vss) %vd(ready2 vss) %vd(bias_en3 vss) %vd(fc3 vss) %vd(ready3 vss)] bank_level
.model bank_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

.ends wake_seq_bank_cosim
