simmer_wake wake-up from power-down, sequencer co-simulated
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.include wake_seq_cosim.inc
.include wake_stimulus.inc
.param vdd=1.2
* run length 1.1 us past en at its latest place, set past ready's 256 cycles with fast
* charge off and 1.1 us past a late reference
.csparam stop_time=1.25u
* the short run that places en only finds the trips, so it may take longer steps
.csparam max_step=20p

* woken copy
.param reference_delay=0
rtone_measured tone port_measured 50
xmeasured rfin_m src_m rfout iref_m en bias_en fc ref_ok ref_high vdd_m 0 simmer_wake
xboard_measured port_measured rfin_m src_m rfout vdd_m board
xreference_measured reference_m iref_sense vdd_m reference_mirror
vreference_sense iref_sense iref_m 0
ireference_measured reference_m 0 pwl(0 0 {enable_time+reference_delay} 0 {enable_time+reference_delay+1n} {iref_value})

* woken copy's sequencer
xsequencer clk rst_n fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 en ref_ok ref_high
+ bias_en fc ready clock_request logic_supply 0 wake_seq_cosim

.control
save v(rfout) v(en) v(fc) v(ready) v(xmeasured.gate) v(xmeasured.casc) i(vreference_sense) v(clk) v(clock_source) v(enable_source) v(ref_ok) v(ref_high) v(clock_request)
tran 20p $&stop_time 0 $&max_step
write wake.raw v(rfout) v(en) v(fc) v(ready) v(xmeasured.gate) v(xmeasured.casc) i(vreference_sense) v(clk) v(clock_source) v(enable_source) v(ref_ok) v(ref_high) v(clock_request)
.endc
.end
