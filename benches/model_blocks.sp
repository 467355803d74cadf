simmer_wake envelope model block runs, band gain and match, noise, gain against bias
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.param vdd=1.2

* sparam bias, no port 2
xdut rfin src rfout iref bias_en bias_en 0 ref_ok ref_high vdd 0 simmer_wake
xboard port1 rfin src rfout vdd board
xreference reference iref vdd reference_mirror
venable bias_en 0 {vdd}
ireference reference 0 {iref_value}

* port 1 at 290 K as in the noise bench
vport1 drive1 0 dc 0 ac 1
rport1 drive1 port1 50 temp=-10.15

.control
* band sweep
ac lin 18 2.4g 2.4835g
let gain = v(rfout)/0.5
let reflection = 2*v(port1) - 1
write model_band.raw gain reflection

noise v(rfout) vport1 lin 1 2.44g 2.44g
setplot noise1
write model_noise.raw inoise_spectrum

* gain against each bias node
* the replica's feed moves the gate alone, and the main cascode leg's source casc alone
setplot const
compose scales values 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0.9 0.95 1 1.05 1.1 1.2 1.3
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let scale = const.scales[$index]
  alter @n.xdut.xcascbias.xmpfeed.nsg13_lv_pmos[mult] = $&scale
  op
  write model_gate_bias_{$index}.raw v(xdut.gate) v(xdut.casc)
  ac lin 1 2.44g 2.44g
  let gain = v(rfout)/0.5
  write model_gate_gain_{$index}.raw gain
end
alter @n.xdut.xcascbias.xmpfeed.nsg13_lv_pmos[mult] = 1

foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let scale = const.scales[$index]
  alter @n.xdut.xcascbias.xmsource0.nsg13_lv_pmos[mult] = $&scale
  op
  write model_cascode_bias_{$index}.raw v(xdut.gate) v(xdut.casc)
  ac lin 1 2.44g 2.44g
  let gain = v(rfout)/0.5
  write model_cascode_gain_{$index}.raw gain
end
.endc
.end
