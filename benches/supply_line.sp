simmer_wake line at rfout after ready with the clock running, full transient at a 20 ps step
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.include supply_board.inc
.include chip_clock.inc
.include ../build/logic/wake_seq_gates.sp
.param vdd=1.2

* reference and en times
* ready comes near 200 ns, so the last four periods before 500 ns follow it by over 100 ns
.param reference_time=20n enable_time=40n
* the chip's clock gate stays open after ready, since with the clock stopped the line at
* rfout lies below what this transient resolves
.param hold_after_enable=1 reopen_time=1
.include supply_stimulus.inc

* sequencer, metered at both pins
vsequencer_vdd vdd sequencer_vdd 0
vsequencer_vss sequencer_vss vss 0
xsequencer clk en rst_n ref_ok ref_high fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 bias_en fc ready clock_request
+ sequencer_vdd sequencer_vss wake_seq_gates

* amplifier and board
xdut rfin src rfout iref en bias_en fc ref_ok ref_high vdd vss simmer_wake
xboard port1 rfin src rfout vdd vss supply_board

* reference mirror on vdd
xreference reference iref vdd reference_mirror
ireference reference 0 pwl(0 0 {reference_time} 0 {reference_time+1n} {iref_value})

* input terminated, no tone
rport1 port1 0 50

* trapezoidal integration, since gear's damping of the 2.44 GHz tank at this step
* reads the wake bench's settled gain 0.8 dB low
.option method=trap

.control
save v(rfout) v(vss) v(clk) v(ready) i(vsequencer_vdd) i(vsequencer_vss)
tran 10p 500n 360n 20p
write supply_line.raw
.endc
.end
