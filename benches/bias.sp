simmer_wake bias chain from power-down, no tone
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.param vdd=1.2

* en rises at 50 ns and fc lasts the default 8 cycles of 32 MHz
.param enable_time=50n fc_length=250n
* M1's fingers over the replica M3's
.csparam mirror_ratio=20
* Each band moves the gain by about 0.1 dB: 2 mV on the gate through gm, and
* 20 mV on casc through M1's output conductance.
.csparam gate_band=2m casc_band=20m

* bias_en and fc as the sequencer gives them, through kit buffers
vbench bench_supply 0 {vdd}
venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {vdd})
vfast fast_source 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {vdd} {enable_time+fc_length} {vdd} {enable_time+fc_length+1n} 0)
xbuffer_enable bias_en enable_source bench_supply 0 sg13g2_buf_1
xbuffer_fast fc fast_source bench_supply 0 sg13g2_buf_1

* M1's current leaves through src
xdut rfin src_dut rfout iref bias_en fc vdd 0 simmer_wake
vsense src_dut src 0
xboard port1 rfin src rfout vdd board
xreference reference iref vdd reference_mirror
ireference reference 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {iref_value})
rport1 port1 0 50

* Both nodes are read through a 5 ns low-pass, so that the sub-nanosecond step of
* the release edge, which the tone envelope never sees, is not taken for settling.
egate_copy gate_copy 0 xdut.gate 0 1
rgate_filter gate_copy gate_filtered 1k
cgate_filter gate_filtered 0 5p
ecasc_copy casc_copy 0 xdut.casc 0 1
rcasc_filter casc_copy casc_filtered 1k
ccasc_filter casc_filtered 0 5p

.control
save v(bias_en) v(gate_filtered) v(casc_filtered) i(vsense) i(v.xboard.vsupply) @n.xdut.xcascbias.xmpfeed.nsg13_lv_pmos[ids]
tran 0.5n 1.5u 0 0.5n
let half_supply = @v.xboard.vsupply[dc]/2
meas tran enable_at when v(bias_en)=half_supply rise=1
meas tran gate_final avg v(gate_filtered) from=1.45u to=1.5u
meas tran casc_final avg v(casc_filtered) from=1.45u to=1.5u
meas tran m1_current avg i(vsense) from=1.45u to=1.5u
meas tran feed_current avg @n.xdut.xcascbias.xmpfeed.nsg13_lv_pmos[ids] from=1.45u to=1.5u
* 5 ns before fc falls at enable_time plus fc_length
meas tran gate_before_release find v(gate_filtered) at=295n
meas tran casc_before_release find v(casc_filtered) at=295n
meas tran supply_current avg i(v.xboard.vsupply) from=1.45u to=1.5u

* last exit from the band, then time from en
let gate_error = abs(v(gate_filtered) - gate_final)
let casc_error = abs(v(casc_filtered) - casc_final)
meas tran gate_last when gate_error=$&gate_band cross=last
meas tran casc_last when casc_error=$&casc_band cross=last
let gate_settle_ns = (gate_last - enable_at)*1e9
let casc_settle_ns = (casc_last - enable_at)*1e9
let m1_ratio = m1_current/(abs(feed_current)*$&mirror_ratio)
let supply_ma = -supply_current*1e3
print gate_settle_ns casc_settle_ns m1_ratio supply_ma
let gate_release_mv = (gate_before_release - gate_final)*1e3
let casc_release_mv = (casc_before_release - casc_final)*1e3
print gate_release_mv casc_release_mv
.endc
.end
