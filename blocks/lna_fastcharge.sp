.subckt lna_fastcharge gate diode casc_bias casc fc fc_b vdd vss
* S1 ties the gate to the replica's diode node during fc
* 5 kOhm of rppd in series keeps the RF off the diode node, whose 1/gm would
* otherwise load the gate, while 5 kOhm with the gate's 2.3 pF still settles within fc
xrcharge gate charge vss rppd w=0.5u l=9.5u

* a transmission gate, because 0.45 to 0.65 V leaves one device nearly off at 1.08 V and -40 C
* 8 um, because at 2 um its on-resistance there tripled the 5 kOhm and left the
* gate 32 mV short after three cycles; its junctions sit behind the resistor
xs1n charge fc diode vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xs1p charge fc_b diode vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* half-width dummies on the gate side, driven in antiphase, take up S1's channel charge at release
xdummy1n charge fc_b charge vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy1p charge fc charge vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* S2 shorts the cascode bias filter during fc
xs2n casc_bias fc casc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p casc_bias fc_b casc vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lna_fastcharge
