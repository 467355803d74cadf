simmer_wake noise figure at 2.44 GHz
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

* port 1 at 290 K
* this keeps the standard noise figure at every corner, and ngspice-45 adds tnom (27 C) to
* a resistor's instance temp in its noise, so -10.15 gives 16.85 C
vport1 drive1 0 dc 0 ac 1
rport1 drive1 port1 50 temp=-10.15

* noiseless port 2
cblock rfout port2 10n
rport2 port2 0 50 noisy=0

.control
* 10 MHz steps put 2.44 GHz on a point
noise v(port2) vport1 lin 301 1g 4g
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
