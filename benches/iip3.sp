simmer_wake input third-order intercept, two tones at 2.44 and 2.45 GHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.param vdd=1.2
.param tone_dbm=-30
* open-circuit tone amplitude
.param tone_amplitude={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}

* amplifier biased on
xdut rfin src rfout iref bias_en bias_en 0 ref_ok ref_high vdd 0 simmer_wake
xboard port1 rfin src rfout vdd board
xreference reference iref vdd reference_mirror
venable bias_en 0 {vdd}
ireference reference 0 {iref_value}

* two tones behind 50 Ohm
vtone_lower source tone_middle sin(0 {tone_amplitude} 2.44g)
vtone_upper tone_middle 0 sin(0 {tone_amplitude} 2.45g)
rport1 source port1 50

* DC-blocked port 2
cblock rfout port2 10n
rport2 port2 0 50

* 20 ns to settle and two 100 ns beat periods in 4 ps steps, about 100 a period, since
* 2 ps moves the figure by less than 0.01 dB
.control
save v(source) v(port2)
tran 4p 220n 0 4p
write iip3.raw v(source) v(port2)
.endc
.end
