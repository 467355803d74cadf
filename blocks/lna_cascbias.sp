.subckt lna_cascbias iref replica_feed mirror_gate casc_bias casc fc fc_b bias_en bias_en_b vdd vss
* reference input and its copy into the PMOS mirror, 100 uA, long for matching
xmref iref iref vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmcopy mirror_gate iref vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpdiode mirror_gate mirror_gate vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* 100 uA into the replica's diode node
xmpfeed replica_feed mirror_gate vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* main cascode bias leg, 20 uA
* the top diode runs close to M2's current density, so casc sits near Vgs2 plus the bottom device's drop
* the bottom device, at a fifteenth of the top's W/L, works in triode and leaves 0.24 V across M1
xmsource0 source0 mirror_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmswitch0 casc_bias bias_en_b source0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtop0 casc_bias casc_bias stack0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbottom0 stack0 casc_bias foot0 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfoot0 foot0 bias_en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* four copies of the whole leg, switched in by fc
* equal sources, diodes and switches keep casc at its settled value with five times the current
xmsource1 source1 mirror_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmswitch1 casc_bias fc_b source1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtop1 casc_bias casc_bias stack1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbottom1 stack1 casc_bias foot1 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfoot1 foot1 fc vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xmsource2 source2 mirror_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmswitch2 casc_bias fc_b source2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtop2 casc_bias casc_bias stack2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbottom2 stack2 casc_bias foot2 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfoot2 foot2 fc vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xmsource3 source3 mirror_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmswitch3 casc_bias fc_b source3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtop3 casc_bias casc_bias stack3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbottom3 stack3 casc_bias foot3 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfoot3 foot3 fc vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xmsource4 source4 mirror_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmswitch4 casc_bias fc_b source4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtop4 casc_bias casc_bias stack4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbottom4 stack4 casc_bias foot4 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfoot4 foot4 fc vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* filter and bypass on casc, 20 kOhm with 2.5 pF
xrf casc_bias casc vss rppd w=0.5u l=38u
xcbyp casc vss cap_cmim w=40.8u l=40.8u
.ends lna_cascbias
