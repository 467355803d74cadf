simmer_wake supply current on stiff rails, sequencer as kit gates, clock gated by the chip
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
* simmer.supply holds the windows that these times allow, with ready about five cycles after en
.param reference_time=140n enable_time=270n
* the chip's clock gate is held open until en, after en where hold_after_enable is 1,
* and again from reopen_time, which simmer.supply sets for the line with the clock running
.param hold_after_enable=0 reopen_time=1
.include supply_stimulus.inc

* sequencer, metered at both pins
vsequencer_vdd vdd sequencer_vdd 0
vsequencer_vss sequencer_vss vss 0
xsequencer clk en rst_n ref_ok ref_high fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 bias_en fc ready clock_request
+ sequencer_vdd sequencer_vss wake_seq_gates

* amplifier and board
xdut rfin src rfout iref en bias_en fc ref_ok ref_high vdd vss simmer_wake
xboard port1 rfin src rfout vdd vss supply_board_stiff

* reference mirror on vdd
* the copy is metered at the iref port, since it is 1 to 2.5 uA off the ideal source, and
* the diode leg is the bench's own
xreference reference reference_copy vdd reference_mirror
vreference_leg reference reference_sink 0
vreference_port reference_copy iref 0
ireference reference_sink 0 pwl(0 0 {reference_time} 0 {reference_time+1n} {iref_value})

* input terminated, no tone
rport1 port1 0 50

* simmer.supply adds the flip-flops' clock pins to the save line
.control
save i(v.xboard.vsupply) i(vreference_leg) i(vreference_port) i(vsequencer_vdd) i(vsequencer_vss) v(clk) v(en) v(bias_en) v(ready) v(clock_request)
* 0.1 ns steps, since at 0.2 ns the run at ff and 85 C stopped with 'timestep too small' at
* a clock edge at 359.8 ns, and at 0.5 ns on stiff rails at 406.6 ns
tran 0.1n 664.0625n 0 0.1n
write supply.raw
.endc
.end
