simmer_wake reference detector, both trip levels, hysteresis, delays and current
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.param vdd=1.2

* en and reference stimulus
.param ramp_down=2.6u ramp_up=13u step_off=23.5u step_on=24.5u
.csparam step_on_at={step_on}
.csparam full_reference={iref_value}
vbench bench_supply 0 {vdd}
venable enable_source 0 pwl(0 0 1.6u 0 1.601u {vdd})
xbuffer_enable en enable_source bench_supply 0 sg13g2_buf_1
ireference reference 0 pwl(0 0 0.2u 0 0.201u {iref_value} {ramp_down} {iref_value} {ramp_down+10u} 0
+ {ramp_up} 0 {ramp_up+10u} {iref_value} {step_off} {iref_value} {step_off+1n} 0
+ {step_on} 0 {step_on+1n} {iref_value})

* amplifier powered with en
xdut rfin src rfout iref en en 0 ref_ok ref_high vdd 0 simmer_wake
xboard port1 rfin src rfout vdd board
xreference reference iref_source vdd reference_mirror
vport iref_source iref 0
rport1 port1 0 50

* second detector for its current
vdetector detector_supply 0 {vdd}
xbuffer_alone enable_alone en bench_supply 0 sg13g2_buf_1
xalone iref enable_alone present_alone high_alone detector_supply 0 lna_reference_detector
xload_alone ref_ok_alone present_alone bench_supply 0 sg13g2_buf_1
xload_alone_high ref_high_alone high_alone bench_supply 0 sg13g2_buf_1

.control
save v(ref_ok) v(ref_high) v(xdut.xdetector.sense) i(vport) i(vdetector)
* steps of at most 1 ns, since at 2 ns the run at ff_hot stopped with 'timestep too small' at ref_high's trip
tran 1n 25.5u 0 1n
let half_supply = @v.xboard.vsupply[dc]/2

* detector current, off then on
meas tran current_off avg i(vdetector) from=1.0u to=1.5u
meas tran current_on avg i(vdetector) from=2.0u to=2.5u
meas tran ok_in_power_down max v(ref_ok) from=0.2u to=1.5u
meas tran high_in_power_down max v(ref_high) from=0.2u to=1.5u

* trip levels on the ramps
meas tran fall_at when v(ref_ok)=$&half_supply fall=1
meas tran rise_at when v(ref_ok)=$&half_supply rise=2
meas tran reference_at_fall find i(vport) at=$&fall_at
meas tran reference_at_rise find i(vport) at=$&rise_at
let trip_fall_percent = 100*reference_at_fall/$&full_reference
let trip_rise_percent = 100*reference_at_rise/$&full_reference

* second trip on the ramp
* a third rise of ref_high before the step would mean it switched more than once on the ramps
let high_rise_at = 0
let high_step_rise_at = 0
meas tran high_rise_at when v(ref_high)=$&half_supply rise=2
meas tran high_step_rise_at when v(ref_high)=$&half_supply rise=3
meas tran reference_at_high_rise find i(vport) at=$&high_rise_at
let high_rise_percent = 100*reference_at_high_rise/$&full_reference
let trip_ratio = reference_at_high_rise/reference_at_rise

* hysteresis step at each trip
* the ramp's own slope over the same 40 ns is taken out
let rise_early = rise_at - 40e-9
let rise_before = rise_at - 20e-9
let rise_after = rise_at + 20e-9
meas tran sense_rise_early find v(xdut.xdetector.sense) at=$&rise_early
meas tran sense_rise_before find v(xdut.xdetector.sense) at=$&rise_before
meas tran sense_rise_after find v(xdut.xdetector.sense) at=$&rise_after
let fall_early = fall_at - 40e-9
let fall_before = fall_at - 20e-9
let fall_after = fall_at + 20e-9
meas tran sense_fall_early find v(xdut.xdetector.sense) at=$&fall_early
meas tran sense_fall_before find v(xdut.xdetector.sense) at=$&fall_before
meas tran sense_fall_after find v(xdut.xdetector.sense) at=$&fall_after
let step_at_rise = (sense_rise_before - sense_rise_after) - 2*(sense_rise_early - sense_rise_before)
let step_at_fall = (sense_fall_after - sense_fall_before) - 2*(sense_fall_before - sense_fall_early)
let hysteresis_mv = 1e3*step_at_rise
if step_at_fall < step_at_rise
  let hysteresis_mv = 1e3*step_at_fall
end

* delays from the step
meas tran step_rise_at when v(ref_ok)=$&half_supply rise=3
let ok_delay_ns = (step_rise_at - $&step_on_at - 0.5e-9)*1e9
let high_delay_ns = (high_step_rise_at - $&step_on_at - 0.5e-9)*1e9
let delay_ns = ok_delay_ns
if high_delay_ns > ok_delay_ns
  let delay_ns = high_delay_ns
end

* figures where outputs stayed low
meas tran ok_before_step max v(ref_ok) from=24.3u to=24.5u
meas tran high_before_step max v(ref_high) from=24.3u to=24.5u
if ok_in_power_down < half_supply
  if high_in_power_down < half_supply
    let current_off_na = -current_off*1e9
    let current_on_ua = -current_on*1e6
    print current_off_na current_on_ua
  else
    echo ref_high is high in power-down
  end
else
  echo ref_ok is high in power-down
end
print trip_rise_percent trip_fall_percent hysteresis_mv
if high_step_rise_at > $&step_on_at
  print high_rise_percent trip_ratio
else
  echo ref_high rises more than once before the step or not at all on it
end
if ok_before_step < half_supply
  if high_before_step < half_supply
    if high_step_rise_at > $&step_on_at
      print ok_delay_ns high_delay_ns delay_ns
    else
      echo ref_high has no single rise on the step
    end
  else
    echo ref_high is still high before the step
  end
else
  echo ref_ok is still high before the step
end
.endc
.end
