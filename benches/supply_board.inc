* bond wires on the IP's vdd and vss, and the rest of the chip on its rails
* with the bond wires alone, the IP's own capacitance puts the supply's resonance
* inside the band, where it lifts the gain by 11 dB, and a clocked sequencer rings
* the rails by over 100 mV, so the chip's decoupling is estimated at 100 pF
.param bond_inductance=1n bond_resistance=0.2 chip_decoupling=100p

* the board of fixture.inc with the IP's supply and ground behind bond wires
* Ls returns to the board's ground on its own bond, and the pad and the mixer sit on the IP's vss.
.subckt supply_board port1 rfin src rfout vdd vss
vsupply supply 0 {vdd}
lbond_vdd supply bond_vdd {bond_inductance}
rbond_vdd bond_vdd vdd {bond_resistance}
lbond_vss vss bond_vss {bond_inductance}
rbond_vss bond_vss 0 {bond_resistance}
cdecoupling vdd vss {chip_decoupling}

* coils outside the core
lgate port1 lg_loss {lg}
rgate lg_loss rfin {6.2832*f0*lg/coil_q}
lsource src ls_loss {ls}
rsource ls_loss 0 {6.2832*f0*ls/coil_q}
ldrain vdd ld_loss {ld}
rdrain ld_loss rfout {6.2832*f0*ld/coil_q}

* estimated bond pad and ESD at rfin
cpad rfin vss 80f

* mixer input
cmixer rfout vss 150f
.ends supply_board
