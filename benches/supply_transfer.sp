simmer_wake transfer to rfout from currents at vdd and vss and from the source
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.include supply_board.inc
.param vdd=1.2

* amplifier held on
xdut rfin src rfout iref vdd vdd vss ref_ok ref_high vdd vss simmer_wake
xboard port1 rfin src rfout vdd vss supply_board
xreference reference iref vdd reference_mirror
ireference reference 0 {iref_value}

* injections at vdd and vss
* the sequencer is left out, since its pin currents stand in for it
isupply_injection vdd 0 dc 0 ac 0
iground_injection 0 vss dc 0 ac 0
vport1 drive1 0 dc 0 ac 1
rport1 drive1 port1 50

* harmonics 74 to 78
.control
save v(rfout) v(vss)

* from the source
ac lin 5 2.368g 2.496g
write source.raw v(rfout) v(vss)

* drawn from vdd
alter @vport1[acmag] = 0
alter @isupply_injection[acmag] = 1
ac lin 5 2.368g 2.496g
write supply_injection.raw v(rfout) v(vss)

* returned into vss
alter @isupply_injection[acmag] = 0
alter @iground_injection[acmag] = 1
ac lin 5 2.368g 2.496g
write ground_injection.raw v(rfout) v(vss)
.endc
.end
