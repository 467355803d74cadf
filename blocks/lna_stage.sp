.subckt lna_stage rfin gate diode src casc rfout mid vss
* input coupling, top plate at the gate
* 2.0 pF in series with Cgs leaves Lg near 12.5 nH (36.5 um square at 1.5 fF/um2)
xcc gate rfin cap_cmim w=36.5u l=36.5u

* gate bias resistor, 130 kOhm of rppd, so its noise current is 0.36 pA/rtHz
xrb diode gate vss rppd w=0.5u l=250u

* input device, 40 fingers of 4 um, 2.7 mA at 0.59 V at typical
* the low current density keeps Vgs2 and M1's Vdsat small enough for the cascode bias at 1.08 V
xm1 mid gate src vss sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* cascode, same width as M1
xm2 rfout casc mid vss sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
.ends lna_stage
