.subckt lna_fastcharge gate diode casc_bias casc fc fc_b vdd vss
* gate to diode during fc
* 5 kOhm keeps RF off the diode node, whose 1/gm would load the gate, and with the gate's
* 2.3 pF still settles within fc
xrcharge gate charge vss rppd w=0.5u l=9.5u

* S1 as a transmission gate
* 0.45 to 0.65 V leaves one device nearly off at 1.08 V and -40 C
* 8 um, since at 2 um the on-resistance there tripled the 5 kOhm and left the gate 32 mV
* short after three cycles, and the junctions sit behind the resistor
xs1n charge fc diode vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xs1p charge fc_b diode vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* S1 charge dummies, half width
xdummy1n charge fc_b charge vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy1p charge fc charge vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* casc filter short S2
xs2n casc_bias fc casc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p casc_bias fc_b casc vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lna_fastcharge
