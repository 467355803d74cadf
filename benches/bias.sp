simmer_wake bias chain from power-down, sequencer co-simulated, no tone
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.include sequencer_stimulus.inc
.include wake_seq_cosim.inc
.param vdd=1.2

* M1 over replica fingers
.csparam mirror_ratio=20
* settling bands
* each moves the gain by about 0.1 dB at typical, the gate's through gm and casc's
* through M1's output conductance
.csparam gate_band=2m casc_band=20m
* settled window, last 50 ns
.csparam stop_time=1u settled_from=0.95u

* reference rise after en
.param reference_delay=0 reference_ramp=1n reference_tau=1n linear_share=1 reference_level=1
.param reference_start={enable_time+reference_delay} reference_final={reference_level*iref_value}
* en placing run
.csparam placing=0

* amplifier, M1 sensed at src
xdut rfin src_dut rfout iref en bias_en fc ref_ok ref_high vdd 0 simmer_wake
vsense src_dut src 0
xboard port1 rfin src rfout vdd board
xreference reference iref vdd reference_mirror
ireference reference 0 pwl(0 0 {reference_start} 0 {reference_start+reference_ramp} {linear_share*reference_final})
ireference_first_order reference 0 exp(0 {(1-linear_share)*reference_final} {reference_start} {reference_tau} 1 1)
rport1 port1 0 50

* co-simulated sequencer
xsequencer clk rst_n fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0 en ref_ok ref_high
+ bias_en fc ready clock_request logic_supply 0 wake_seq_cosim

* gate and casc low-pass
* 5 ns, so that the release edge's sub-nanosecond step, which the tone's envelope never
* sees, is not taken for settling
egate_copy gate_copy 0 xdut.gate 0 1
rgate_filter gate_copy gate_filtered 1k
cgate_filter gate_filtered 0 5p
ecasc_copy casc_copy 0 xdut.casc 0 1
rcasc_filter casc_copy casc_filtered 1k
ccasc_filter casc_filtered 0 5p

.control
save v(en) v(ready) v(gate_filtered) v(casc_filtered) i(vsense) i(v.xboard.vsupply) @n.xdut.xcascbias.xmpfeed.nsg13_lv_pmos[ids] v(enable_source) v(clock_source) v(clk) v(ref_ok) v(ref_high)
tran 0.5n $&stop_time 0 0.5n
write bias.raw v(enable_source) v(clock_source) v(clk) v(ref_ok) v(ref_high)
if $&placing > 0.5
  quit
end
let half_supply = @v.xboard.vsupply[dc]/2
meas tran enable_at when v(en)=half_supply rise=1
meas tran ready_at when v(ready)=half_supply rise=1
meas tran gate_final avg v(gate_filtered) from=$&settled_from to=$&stop_time
meas tran casc_final avg v(casc_filtered) from=$&settled_from to=$&stop_time
meas tran m1_current avg i(vsense) from=$&settled_from to=$&stop_time
meas tran feed_current avg @n.xdut.xcascbias.xmpfeed.nsg13_lv_pmos[ids] from=$&settled_from to=$&stop_time
meas tran supply_current avg i(v.xboard.vsupply) from=$&settled_from to=$&stop_time
meas tran gate_at_ready find v(gate_filtered) when v(ready)=half_supply rise=1
meas tran casc_at_ready find v(casc_filtered) when v(ready)=half_supply rise=1

* last band exit from en
let gate_error = abs(v(gate_filtered) - gate_final)
let casc_error = abs(v(casc_filtered) - casc_final)
meas tran gate_last when gate_error=$&gate_band cross=last
meas tran casc_last when casc_error=$&casc_band cross=last
let gate_settle_ns = (gate_last - enable_at)*1e9
let casc_settle_ns = (casc_last - enable_at)*1e9
let m1_ratio = m1_current/(abs(feed_current)*$&mirror_ratio)
let supply_ma = -supply_current*1e3
print gate_settle_ns casc_settle_ns m1_ratio supply_ma

* errors at ready
let ready_ns = (ready_at - enable_at)*1e9
let gate_ready_mv = (gate_at_ready - gate_final)*1e3
let casc_ready_mv = (casc_at_ready - casc_final)*1e3
print ready_ns gate_ready_mv casc_ready_mv
print gate_at_ready casc_at_ready gate_final casc_final
.endc
.end
