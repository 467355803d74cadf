.subckt lna_reference_detector iref enable reference_present reference_high vdd vss
* reference copy at 1/10
* it has the diode's length, and falls into triode once the reference is on, so it draws
* 7 to 11 uA at most
xmcopy copy iref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* short copy cut
xmswitch sense enable copy vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tapped load, 104 kOhm plus 15%
* each trip comes where the drop at its node reaches a PMOS threshold, so both follow rppd
* and Vt and hardly the supply, and their ratio is the resistor ratio
* the upper and hysteresis segments against the whole load set 1.25, which the copy's
* output conductance makes 1.27 to 1.33 in current
* the length puts the second trip below 80% of the nominal reference at ss with bcs
* resistors and 1.08 V, the highest trip of the crossings, and a longer load trips lower
xrlower sense sense_high vss rppd w=0.5u l=70.5u
xrupper sense_high tap vss rppd w=0.5u l=132u
xrhysteresis tap vdd vss rppd w=0.5u l=30u

* hysteresis bypass
* 2 um gives about 1.2 kOhm against the upper segment's 17 kOhm at ss_cold
xmbypass tap reference_present vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first comparator
* the weak NMOS shares the gate, so it holds detect low in power-down and turns off once
* the reference is on
* both comparators are short and small, since their gates load the rppd nodes
xmsense detect sense vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpull detect sense vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* first output inverters
* the first is weak (W/L of 0.3), since detect can sit between the rails on a slow ramp
* the second drives both the bypass and the kit buffer, so the hysteresis switch sees what
* the output sees
xmfirst_p detect_b detect vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfirst_n detect_b detect vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsecond_p reference_present detect_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsecond_n reference_present detect_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second comparator on the tap
* its NMOS also takes the tap as gate, so both comparators trip at the same gate voltages
* and the ratio of the trips tracks the resistors over the corners
* at the highest trips a step drives the tap only about 25% past its trip, so the
* minimum-length release switch regenerates by opening the NMOS's path once detect_high
* rises, which also saves its current in the on state
xmsense_high detect_high sense_high vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpull_high detect_high sense_high pull_high vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrelease_high pull_high detect_high_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second output reset
* reference_high holds until reference_present falls, so it cannot rise first or chatter
xmkeep_high detect_high detect_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* second output inverters
xmfirst_high_p detect_high_b detect_high vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfirst_high_n detect_high_b detect_high vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsecond_high_p reference_high detect_high_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsecond_high_n reference_high detect_high_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lna_reference_detector
