.subckt lna_cascbias iref replica_feed mirror_gate casc_bias casc fc fc_b bias_en bias_en_b vdd vss
* reference copy, long for matching
xmref iref iref vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmcopy copy iref vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* copy cut in power-down
* a reference that is on before bias_en then costs only its own current, where a pull-up
* on mirror_gate would carry the copy's 125 uA
* the cut also holds the copy's drain near 0.6 V, close to the diode's 0.5 V, so the copy
* gives 1.03 Iref at tt
xmcut mirror_gate bias_en copy vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* PMOS mirror near weak inversion
* W/L of 640 keeps the copies' Vdsat at 0.10 to 0.14 V, since at 1.08 V they have only
* 0.2 V between vdd and casc_bias
xmpdiode mirror_gate mirror_gate vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

* replica diode feed
xmpfeed replica_feed mirror_gate vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

* main cascode leg at Iref/2.5
* no series switch, since the mirror gate pull-up and the foot already cut it
* the top diode runs at M2's current density, so casc sits at Vgs2 plus the resistor's
* 0.21 V, which holds over temperature and process where a triode device's drop shrank in
* the cold while M1's Vdsat did not
* four fingers at 50 uA, since the top diodes' mismatch is casc's offset between fc and
* settled, and a single 0.8 um finger moved the gate by 2 mV
xmsource0 casc_bias mirror_gate vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
xmtop0 casc_bias casc_bias stack0 vss sg13_lv_nmos w=3.2u l=0.13u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u
xrbottom0 stack0 foot0 vss rppd w=0.5u l=7.8u
xmfoot0 foot0 bias_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* four half-scale legs during fc
* each halves the source, diode and foot and doubles the resistor, so casc keeps its
* settled value at three times the current
* the series switches are wide, since their drop would cut the copies' current and move
* casc at the release
xmsource1 source1 mirror_gate vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmswitch1 casc_bias fc_b source1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmtop1 casc_bias casc_bias stack1 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
xrbottom1 stack1 foot1 vss rppd w=0.5u l=16u
xmfoot1 foot1 fc vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xmsource2 source2 mirror_gate vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmswitch2 casc_bias fc_b source2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmtop2 casc_bias casc_bias stack2 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
xrbottom2 stack2 foot2 vss rppd w=0.5u l=16u
xmfoot2 foot2 fc vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xmsource3 source3 mirror_gate vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmswitch3 casc_bias fc_b source3 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmtop3 casc_bias casc_bias stack3 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
xrbottom3 stack3 foot3 vss rppd w=0.5u l=16u
xmfoot3 foot3 fc vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xmsource4 source4 mirror_gate vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmswitch4 casc_bias fc_b source4 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmtop4 casc_bias casc_bias stack4 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
xrbottom4 stack4 foot4 vss rppd w=0.5u l=16u
xmfoot4 foot4 fc vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* casc filter, 20 kOhm and 2.4 pF
xrf casc_bias casc vss rppd w=0.5u l=38u
xcbyp casc vss cap_cmim w=40u l=40u
.ends lna_cascbias
