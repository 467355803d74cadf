simmer_wake small-signal gain into the mixer load, biased as in the S-parameter bench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.param vdd=1.2

* amplifier biased on
xdut rfin src rfout iref bias_en bias_en 0 ref_ok ref_high vdd 0 simmer_wake
xboard port1 rfin src rfout vdd board
xreference reference iref vdd reference_mirror
venable bias_en 0 {vdd}
ireference reference 0 {iref_value}

* port 1 through 50 Ohm
vport1 drive1 0 dc 0 ac 1
rport1 drive1 port1 50

.control
ac lin 1 2.44g 2.44g
let small_signal_gain = v(rfout)/0.5
write small_signal.raw small_signal_gain
.endc
.end
