.subckt lna_mirror diode casc replica vss
* wide-swing replica at 1/20 of M1
* the diode node sinks current only once casc is up
* M4's fingers are 6 um, not 4, since DIBL at M2's drain near vdd lowers its Vgs by about
* 35 mV against M4's, which would leave M3 with less Vds than M1
xm4 diode casc replica vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xm3 replica diode vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends lna_mirror
