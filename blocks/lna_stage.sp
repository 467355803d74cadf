.subckt lna_stage rfin gate diode src casc rfout mid vss
* input coupling, top plate at the gate
* 2.0 pF (36.5 um square at 1.5 fF/um2) in series with Cgs leaves Lg near 12.5 nH
xcc gate rfin cap_cmim w=36.5u l=36.5u

* gate bias resistor
* 130 kOhm keeps its noise current to 0.36 pA/rtHz
xrb diode gate vss rppd w=0.5u l=250u

* input device M1
* 2.7 mA at 0.59 V at typical, a current density low enough to keep Vgs2 and M1's Vdsat
* within the cascode bias at 1.08 V
xm1 mid gate src vss sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* cascode M2
xm2 rfout casc mid vss sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
.ends lna_stage
