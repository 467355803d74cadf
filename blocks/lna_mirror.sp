.subckt lna_mirror diode casc vss
* replicas at 1/40 of M1 and M2, one 4 um finger each, same length
* wide-swing connection, so the diode node sinks current only once casc is up
xm4 diode casc replica vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 replica diode vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire load, until the core is drawn
xwire_replica replica vss cparasitic c=5f
.ends lna_mirror
