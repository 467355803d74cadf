.subckt lna_stage rfin gate diode src casc rfout vss
* input coupling, top plate at the gate
* 2.0 pF in series with Cgs leaves Lg near 11 nH (36.5 um square at 1.5 fF/um2)
xcc gate rfin cap_cmim w=36.5u l=36.5u

* gate bias resistor, 100 kOhm of rppd, so its noise current is 0.4 pA/rtHz
xrb diode gate vss rppd w=0.5u l=192u

* input device, 4.1 mA at 0.63 V and gm of 39 mS at typical, 40 fingers of 4 um
xm1 mid gate src vss sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* cascode, same width so M4 in the replica copies it at 1/40
xm2 rfout casc mid vss sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* estimated wire load, until the core is drawn
xwire_mid mid vss cparasitic c=20f
.ends lna_stage
