simmer_wake envelope model block runs, bias chain from power-down with fast charge on and off
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.param vdd=1.2

* en and fc timing
* fc lasts the two synchroniser cycles, fc_cycles and the chip's one-cycle latency, as the
* sequencer gives them with the reference at en
* both runs last 4 us, so that a node still settling after the release is seen to its end
.param enable_time=100n fc_cycles=2 fast_level=1 clock_period=31.25n
.param fast_start={enable_time} fast_end={enable_time+(3+fc_cycles)*clock_period}

* bias_en and fc buffers
vbench bench_supply 0 {vdd}
venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {vdd})
vfast fast_source 0 pwl(0 0 {fast_start} 0 {fast_start+1n} {fast_level*vdd}
+ {fast_end} {fast_level*vdd} {fast_end+1n} 0)
xbuffer_enable bias_en enable_source bench_supply 0 sg13g2_buf_1
xbuffer_fast fc fast_source bench_supply 0 sg13g2_buf_1

* amplifier and board
xdut rfin src rfout iref bias_en bias_en fc ref_ok ref_high vdd 0 simmer_wake
xboard port1 rfin src rfout vdd board
xreference reference iref vdd reference_mirror
ireference reference 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {iref_value})
rport1 port1 0 50

.control
save v(bias_en) v(fc) v(ref_ok) v(ref_high) v(xdut.gate) v(xdut.casc) i(v.xboard.vsupply)

* fast charge on
tran 0.5n 4u 0 0.5n
write model_fast.raw v(bias_en) v(fc) v(ref_ok) v(ref_high) v(xdut.gate) v(xdut.casc) i(v.xboard.vsupply)

* fast charge off
alterparam fast_level=0
reset
tran 1n 4u 0 1n
write model_slow.raw v(bias_en) v(fc) v(ref_ok) v(ref_high) v(xdut.gate) v(xdut.casc) i(v.xboard.vsupply)
.endc
.end
