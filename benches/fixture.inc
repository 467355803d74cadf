* coils and reference current
.param f0=2.44g coil_q=10
.param lg=12.5n ls=0.34n ld=15.3n
.param iref_value=125u

.subckt board port1 rfin src rfout vdd
* supply through 1 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* coils outside the core
lgate port1 lg_loss {lg}
rgate lg_loss rfin {6.2832*f0*lg/coil_q}
lsource src ls_loss {ls}
rsource ls_loss 0 {6.2832*f0*ls/coil_q}
ldrain vdd ld_loss {ld}
rdrain ld_loss rfout {6.2832*f0*ld/coil_q}

* pad and ESD estimate
cpad rfin 0 80f

* mixer input
cmixer rfout 0 150f
.ends board

* a kit PMOS mirror gives the reference the supply's compliance
.subckt reference_mirror reference iref vdd
xdiode reference reference vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xout iref reference vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
.ends reference_mirror
