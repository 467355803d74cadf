.subckt lna_fastcharge gate diode casc_bias casc fc fc_b vdd vss
* S1, gate to charge node
* a transmission gate, because 0.45 to 0.65 V leaves one device nearly off at 1.08 V and -40 C
* 4 um, since at 2 um the gate was still 8 mV short at ready at ss_cold
* the gate takes only the inner diffusion of the two fingers
* no dummies, since the halves release opposite charges and Magic gives a device with
* both ends on the gate Rb's area as junction
xs1n gate fc charge vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xs1p gate fc_b charge vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* charge resistor to diode
* 5 kOhm keeps the RF off the diode node, whose 1/gm would load the gate during fc
xrcharge charge diode vss rppd w=0.5u l=9.5u

* casc filter short S2
xs2n casc_bias fc casc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p casc_bias fc_b casc vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lna_fastcharge
