simmer_wake reference for the wake-up, en held high from the start
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.include wake_seq_cosim.inc
.include wake_stimulus.inc
.param vdd=1.2
* the copy wakes from reset near 80 ns and drifts by 0.02 dB at most over 0.5 to
* 1 us, so 1 us ends its drift window settled; a run with fast charge off sets
* held_stop_time as long as stop_time
.csparam held_stop_time=1u

* copy with en and the reference held high
rtone_held tone port_held 50
xheld rfin_h src_h rfout_held iref_h held_enable bias_en_held fc_held ref_ok_held ref_high_held vdd_h 0 simmer_wake
xboard_held port_held rfin_h src_h rfout_held vdd_h board
xreference_held reference_h iref_h vdd_h reference_mirror
ireference_held reference_h 0 {iref_value}

* its sequencer
xsequencer clk rst_n fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 held_enable ref_ok_held ref_high_held
+ bias_en_held fc_held ready_held clock_request logic_supply 0 wake_seq_cosim

.control
save v(rfout_held) v(held_enable) v(fc_held) v(ready_held) v(xheld.gate) v(xheld.casc)
tran 20p $&held_stop_time 0 20p
write wake_held.raw v(rfout_held) v(held_enable) v(fc_held) v(ready_held) v(xheld.gate) v(xheld.casc)
.endc
.end
