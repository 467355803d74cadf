supply network with a known linear transfer, fed at vdd and vss
* a supply behind bond wires, a tank to the output and a coupling from the input
vsupply supply 0 1.2
lvdd supply bond_vdd 1n
rvdd bond_vdd vdd 0.2
lvss vss bond_vss 1n
rvss bond_vss 0 0.2
cdecoupling vdd vss 20p
ldrain vdd drain_loss 15n
rdrain drain_loss out 23
rload vdd out 750
cload out vss 300f
vport1 drive1 0 dc 0 ac 1
rport1 drive1 in 50
ccouple in out 50f
cin in vss 200f

* pulses drawn from vdd and returned into vss, unequal and apart
vdraw vdd pin_vdd 0
vreturn pin_vss vss 0
isupply_injection vdd 0 dc 0 ac 0
iground_injection 0 vss dc 0 ac 0
idraw pin_vdd 0 pulse(0 1m 3n 40p 40p 100p 31.25n)
ireturn 0 pin_vss pulse(0 0.8m 3.1n 30p 60p 120p 31.25n)

.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
save i(vdraw) i(vreturn) v(out) v(vss)
tran 1p 250n 0 2p
write network.raw i(vdraw) i(vreturn) v(out) v(vss)
ac lin 5 2.368g 2.496g
write source.raw v(out) v(vss)
alter @vport1[acmag] = 0
alter @isupply_injection[acmag] = 1
ac lin 5 2.368g 2.496g
write supply_injection.raw v(out) v(vss)
alter @isupply_injection[acmag] = 0
alter @iground_injection[acmag] = 1
ac lin 5 2.368g 2.496g
write ground_injection.raw v(out) v(vss)
.endc
.end
