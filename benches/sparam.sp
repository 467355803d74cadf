simmer_wake S-parameters, two 50 Ohm ports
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

* DC-blocked port 2
cblock rfout port2 10n
rport2 port2 drive2 50
vport2 drive2 0 dc 0 ac 0

.control
* port 1 driven
ac lin 991 0.1g 10g
write port1.raw v(port1) v(port2)

* port 2 driven
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 991 0.1g 10g
write port2.raw v(port1) v(port2)
.endc
.end
