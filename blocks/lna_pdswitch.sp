.subckt lna_pdswitch gate diode casc_bias casc mirror_gate bias_en bias_en_b vdd vss
* power-down pull-downs
* the smallest device on the gate, whose junction loads the input
xmgate gate bias_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdiode diode bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcasc casc bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcasc_bias casc_bias bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror gate pull-up
xmmirror mirror_gate bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lna_pdswitch
