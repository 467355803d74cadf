.subckt lna_reference_detector iref enable reference_present vdd vss
* copy of the reference at 1/10, at the diode's length
* it falls into triode once the reference is on, so it draws 8 to 11 uA at most
xmcopy copy iref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cut of the copy in power-down
xmswitch sense enable copy vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* load, 90 kOhm with 15% more above it
* the trip comes where the drop reaches a PMOS threshold, so it follows rppd and Vt and
* hardly the supply; a longer load would trip lower but slow the node, whose rppd
* carries most of its capacitance
xrload sense tap vss rppd w=0.5u l=174u
xrhysteresis tap vdd vss rppd w=0.5u l=26u

* hysteresis, the upper segment stays shorted until the reference is seen
xmbypass tap reference_present vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator, a PMOS on the drop against a weak long NMOS
* the NMOS shares the gate, so it holds detect low in power-down and turns off once the reference is on
xmsense detect sense vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpull detect sense vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* two inverters, so the hysteresis switch sees what the output sees
* the first is long, since detect can sit between the rails on a slow reference ramp
xmfirst_p detect_b detect vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmfirst_n detect_b detect vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsecond_p reference_present detect_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsecond_n reference_present detect_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lna_reference_detector
