* bond wires on the IP's vdd and vss, and the rest of the chip on its rails
* with the bond wires alone, the IP's own capacitance puts the supply's resonance
* inside the band, where it lifts the gain by 11 dB, and a clocked sequencer rings
* the rails by over 100 mV, so the chip's decoupling is estimated at 100 pF
.param bond_inductance=1n bond_resistance=0.2 chip_decoupling=100p

* the board of fixture.inc with the IP's supply and ground behind bond wires
.subckt supply_board port1 rfin src rfout vdd vss
vsupply supply 0 {vdd}
lbond_vdd supply bond_vdd {bond_inductance}
rbond_vdd bond_vdd vdd {bond_resistance}
lbond_vss vss bond_vss {bond_inductance}
rbond_vss bond_vss 0 {bond_resistance}
cdecoupling vdd vss {chip_decoupling}
xcoils port1 rfin src rfout vdd vss supply_board_coils
.ends supply_board

* the same board on stiff rails, for the transient that reads the supply currents
* behind the bond wires every clock edge rings the rails with the decoupling at
* 500 MHz for longer than a half period, which held that transient to 20 ps
* steps and five times the CPU time; the wires reach the line through the .ac transfers
.subckt supply_board_stiff port1 rfin src rfout vdd vss
vsupply vdd 0 {vdd}
vground vss 0 0
xcoils port1 rfin src rfout vdd vss supply_board_coils
.ends supply_board_stiff

* coils outside the core
* Ls returns to the board's ground on its own bond, and the pad and the mixer sit on the IP's vss.
.subckt supply_board_coils port1 rfin src rfout vdd vss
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
.ends supply_board_coils
