.subckt lna_fastcharge gate diode casc_bias casc fc fc_b vdd vss
* S1 ties the gate to the replica's diode node during fc
* a transmission gate, because 0.45 to 0.65 V leaves one device nearly off at 1.08 V and -40 C
* 2 um each gives 6.3 kOhm at mid-rail at ss_cold, so Ron C of the gate node stays near 20 ns
xs1n gate fc diode vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1p gate fc_b diode vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* S2 shorts the cascode bias filter during fc
xs2n casc_bias fc casc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p casc_bias fc_b casc vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lna_fastcharge
