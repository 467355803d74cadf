simmer_wake wake-up from power-down, sequencer co-simulated
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.include wake_seq_pair_cosim.inc
.param vdd=1.2
.param enable_time=100n tone_amplitude=6.3246m
* the default fast-charge count and run length; a longer run with fast charge off
* sets fc_cycles=0 and stop_time past ready's 256 cycles
.param fc_cycles=8
.csparam stop_time=1.75u

* Two copies of the circuit run side by side, one woken at enable_time and one
* with en held high from the start. One Icarus image serves both, since ngspice
* can load its library only once.

* logic supply, clock, reset and fast-charge count through kit buffers
vlogic logic_source 0 {vdd}
rlogic logic_source logic_supply 1
vclock clock_source 0 pulse(0 {vdd} 15.625n 1n 1n 14.625n 31.25n)
vreset reset_source 0 pwl(0 0 20n 0 21n {vdd})
venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {vdd})
vhigh high_source 0 {vdd}
xbuffer_clock clk clock_source logic_supply 0 sg13g2_buf_1
xbuffer_reset rst_n reset_source logic_supply 0 sg13g2_buf_1
xbuffer_enable en enable_source logic_supply 0 sg13g2_buf_1
xbuffer_high logic_high high_source logic_supply 0 sg13g2_buf_1

* fast-charge count, a bit each
vcount3 count3_source 0 {vdd*floor(fc_cycles/8)}
vcount2 count2_source 0 {vdd*(floor(fc_cycles/4) - 2*floor(fc_cycles/8))}
vcount1 count1_source 0 {vdd*(floor(fc_cycles/2) - 2*floor(fc_cycles/4))}
vcount0 count0_source 0 {vdd*(fc_cycles - 2*floor(fc_cycles/2))}
xbuffer_count3 fc_cycles3 count3_source logic_supply 0 sg13g2_buf_1
xbuffer_count2 fc_cycles2 count2_source logic_supply 0 sg13g2_buf_1
xbuffer_count1 fc_cycles1 count1_source logic_supply 0 sg13g2_buf_1
xbuffer_count0 fc_cycles0 count0_source logic_supply 0 sg13g2_buf_1
xsequencer clk en logic_high rst_n fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0
+ bias_en fc ready bias_en_held fc_held ready_held logic_supply 0 wake_seq_pair_cosim

* -40 dBm at 2.44 GHz through 50 Ohm into each copy
vtone tone 0 sin(0 {tone_amplitude} 2.44g)
rtone_measured tone port_measured 50
rtone_held tone port_held 50

* woken copy, its reference current switched with en
xmeasured rfin_m src_m rfout iref_m bias_en fc vdd_m 0 simmer_wake
xboard_measured port_measured rfin_m src_m rfout vdd_m board
xreference_measured reference_m iref_m vdd_m reference_mirror
ireference_measured reference_m 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {iref_value})

* copy with en held high
xheld rfin_h src_h rfout_held iref_h bias_en_held fc_held vdd_h 0 simmer_wake
xboard_held port_held rfin_h src_h rfout_held vdd_h board
xreference_held reference_h iref_h vdd_h reference_mirror
ireference_held reference_h 0 {iref_value}

* The transient runs at reltol 1e-3, looser than the other benches, because its
* figure is a 1 dB window and 1e-4 takes three times as long. 20 ps is 20 points a period.
* Trapezoidal integration, since gear's damping of the 2.44 GHz tanks at this step
* reads the settled gain 0.8 dB below the small-signal gain.
.option reltol=1e-3 method=trap

.control
save v(rfout) v(rfout_held) v(en) v(logic_high) v(fc) v(fc_held) v(ready) v(ready_held) v(xmeasured.gate) v(xmeasured.casc) v(xheld.gate) v(xheld.casc)
tran 20p $&stop_time 0 20p
write wake.raw v(rfout) v(rfout_held) v(en) v(logic_high) v(fc) v(fc_held) v(ready) v(ready_held) v(xmeasured.gate) v(xmeasured.casc) v(xheld.gate) v(xheld.casc)
.endc
.end
