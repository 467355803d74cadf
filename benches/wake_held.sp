simmer_wake reference for the wake-up, biased from its operating point
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.include wake_stimulus.inc
.param vdd=1.2
* the copy starts at its operating point with en and bias_en high and fc low, as the
* sequencer leaves them after ready, so it needs only the tone's start and the 0.2 us
* drift window that simmer.wake checks
.csparam held_stop_time=0.3u

* held copy
rtone_held tone port_held 50
xheld rfin_h src_h rfout_held iref_h held_enable held_enable logic_low ref_ok_held ref_high_held vdd_h 0 simmer_wake
xboard_held port_held rfin_h src_h rfout_held vdd_h board
xreference_held reference_h iref_h vdd_h reference_mirror
ireference_held reference_h 0 {iref_value}

* chip clock gate closed
vrequest clock_request 0 0

.control
save v(rfout_held) v(held_enable) v(xheld.gate) v(xheld.casc)
tran 20p $&held_stop_time 0 20p
write wake_held.raw v(rfout_held) v(held_enable) v(xheld.gate) v(xheld.casc)
.endc
.end
