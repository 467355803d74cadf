simmer_wake supply current, power-down and settled, sequencer as kit gates
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.include ../build/logic/wake_seq_gates.sp
.param vdd=1.2

* en rises at 250 ns, and ready follows about 420 ns later
.param enable_time=250n

* bench supply for the input buffers, not counted
vbench bench_supply 0 {vdd}

* clock, reset, enable and fast-charge count through kit buffers
vclock clock_source 0 pulse(0 {vdd} 15.625n 1n 1n 14.625n 31.25n)
vreset reset_source 0 pwl(0 0 20n 0 21n {vdd})
venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {vdd})
vhigh high_source 0 {vdd}
* The clock enters through a buf_4, as from a clock tree. Behind a buf_1 the
* routed netlist stopped the transient at that buffer's inner node.
xbuffer_clock clk clock_source bench_supply 0 sg13g2_buf_4
xbuffer_reset rst_n reset_source bench_supply 0 sg13g2_buf_1
xbuffer_enable en enable_source bench_supply 0 sg13g2_buf_1
* fc_cycles = 8, the default
xbuffer_high logic_high high_source bench_supply 0 sg13g2_buf_1
xbuffer_low logic_low 0 bench_supply 0 sg13g2_buf_1

* sequencer on the amplifier's vdd
xsequencer clk en rst_n logic_high logic_low logic_low logic_low bias_en fc ready vdd 0 wake_seq_gates

* amplifier, board and reference mirror, all on the board's vdd
xdut rfin src rfout iref bias_en fc vdd 0 simmer_wake
xboard port1 rfin src rfout vdd board
xreference reference iref vdd reference_mirror
ireference reference 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {iref_value})

* input through 50 Ohm, no tone
rport1 port1 0 50

* The gate-level transient has stopped with 'Timestep too small' at a clock
* edge after small changes to the netlist. Absolute tolerances of 1 uV and
* 1 pA cleared it at ff and 85 C without moving any figure by 0.1%.
.option vntol=1e-6 abstol=1e-12

.control
save i(v.xboard.vsupply) v(bias_en) v(ready)
tran 0.1n 914.0625n 0 0.2n
let supply_volts = @v.xboard.vsupply[dc]
let half_supply = supply_volts/2

* Windows of four clock cycles, power-down before en and settled after ready.
* They start 7.8125 ns after a falling clock edge, away from both edges, since
* meas avg runs on to the first time point past its end.
meas tran supply_off avg i(v.xboard.vsupply) from=101.5625n to=226.5625n
meas tran supply_on avg i(v.xboard.vsupply) from=789.0625n to=914.0625n
meas tran bias_en_off max v(bias_en) from=101.5625n to=226.5625n
meas tran ready_at when v(ready)=$&half_supply rise=1

* greatest one-period average from the period holding en's rise to the settled window
let window_start = 226.5625e-9
let peak_supply = 0
while window_start < 789e-9
  let window_end = window_start + 31.25e-9
  meas tran window_supply avg i(v.xboard.vsupply) from=$&window_start to=$&window_end
  if -window_supply > peak_supply
    let peak_supply = -window_supply
  end
  let window_start = window_end
end
* a figure only where the sequencer is in the state its window assumes
if bias_en_off < half_supply
  let idd_off_ua = -supply_off*1e6
  print idd_off_ua
else
  echo bias_en is high in the power-down window
end
if ready_at < 689.0625e-9
  let power_mw = -supply_on*supply_volts*1e3
  let peak_supply_ma = peak_supply*1e3
  print power_mw peak_supply_ma
else
  echo ready rises less than 100 ns before the settled window
end
.endc
.end
