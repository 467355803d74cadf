simmer_wake wake-up from power-down, sequencer co-simulated
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.include wake_seq_pair_cosim.inc
.include wake_stimulus.inc
.param vdd=1.2
* the default run length; a run with fast charge off sets stop_time past ready's 256 cycles
.csparam stop_time=1.75u

* woken copy, its reference current switched with en
rtone_measured tone port_measured 50
xmeasured rfin_m src_m rfout iref_m bias_en fc vdd_m 0 simmer_wake
xboard_measured port_measured rfin_m src_m rfout vdd_m board
xreference_measured reference_m iref_m vdd_m reference_mirror
ireference_measured reference_m 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {iref_value})

.control
save v(rfout) v(en) v(fc) v(ready) v(xmeasured.gate) v(xmeasured.casc)
tran 20p $&stop_time 0 20p
write wake.raw v(rfout) v(en) v(fc) v(ready) v(xmeasured.gate) v(xmeasured.casc)
.endc
.end
