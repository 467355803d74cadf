.include lna_core.sp
.include lna_cascbias.sp
.include lna_pdswitch.sp
.include lna_reference_detector.sp

.subckt simmer_wake rfin src rfout iref en_logic bias_en_logic fc_logic ref_ok ref_high vdd vss
xcore rfin src rfout gate diode casc_bias casc fc fc_b vdd vss lna_core
xcascbias iref diode mirror_gate casc_bias casc fc fc_b bias_en bias_en_b vdd vss lna_cascbias
xpdswitch gate diode casc_bias casc mirror_gate bias_en bias_en_b vdd vss lna_pdswitch

* detector on the raw en
xbuffer_enable enable en_logic vdd vss sg13g2_buf_1
xdetector iref enable reference_present reference_high vdd vss lna_reference_detector
xbuffer_ref_ok ref_ok reference_present vdd vss sg13g2_buf_1
xbuffer_ref_high ref_high reference_high vdd vss sg13g2_buf_1

* switch drivers
* bias_en_b lags bias_en by half an edge, which the power-down switches may take, since
* they let go at en, long before the gain settles
xbuffer_bias_en bias_en bias_en_logic vdd vss sg13g2_buf_1
xinvert_bias_en bias_en_b bias_en vdd vss sg13g2_inv_1

* fast-charge drivers
* fc and fc_b both come from a sharpened copy, since an inverter on the slow fc switched only at its
* middle, so S1's and S2's NMOS let go 0.4 ns before their PMOS and the unbalanced charge
* kicked rfout by +1.1 dB for one period at ff_cold
* fc_b drives the 64 um of switched-leg PMOS, so a nand3_1 with its inputs tied pulls it up three
* times as hard as an inv_1, with which it rose 92 ps after fc fell and S1, with its channel on the
* gate, kicked rfout by -1.3 dB at tt; its stacked pull-down leaks less than an inv_1 in power-down
xsharpen_fc fc_sharp fc_logic vdd vss sg13g2_buf_1
xbuffer_fc fc fc_sharp vdd vss sg13g2_buf_1
xinvert_fc fc_b fc_sharp fc_sharp fc_sharp vdd vss sg13g2_nand3_1

* 750 Ohm load across Ld
xrload rfout vdd vss rppd w=2u l=5.8u
.ends simmer_wake
