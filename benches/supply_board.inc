* bond wires and chip decoupling
* with the bond wires alone, the IP's own capacitance puts the supply's resonance in the
* band, where it lifts the gain by 11 dB, and the clocked sequencer rings the rails by over
* 100 mV, so 100 pF stands for the rest of the chip
.param bond_inductance=1n bond_resistance=0.2 chip_decoupling=100p

* board behind bond wires
.subckt supply_board port1 rfin src rfout vdd vss
vsupply supply 0 {vdd}
lbond_vdd supply bond_vdd {bond_inductance}
rbond_vdd bond_vdd vdd {bond_resistance}
lbond_vss vss bond_vss {bond_inductance}
rbond_vss bond_vss 0 {bond_resistance}
cdecoupling vdd vss {chip_decoupling}
xcoils port1 rfin src rfout vdd vss supply_board_coils
.ends supply_board

* board on stiff rails
* behind the bond wires every clock edge rings the decoupling at 500 MHz for over a half
* period, which held the supply transient to 20 ps steps and five times the CPU time, so
* the wires reach the line through the .ac transfers instead
.subckt supply_board_stiff port1 rfin src rfout vdd vss
vsupply vdd 0 {vdd}
vground vss 0 0
xcoils port1 rfin src rfout vdd vss supply_board_coils
.ends supply_board_stiff

* coils outside the core
* Ls returns to the board's ground on its own bond, while the pad and mixer sit on the IP's vss
.subckt supply_board_coils port1 rfin src rfout vdd vss
lgate port1 lg_loss {lg}
rgate lg_loss rfin {6.2832*f0*lg/coil_q}
lsource src ls_loss {ls}
rsource ls_loss 0 {6.2832*f0*ls/coil_q}
ldrain vdd ld_loss {ld}
rdrain ld_loss rfout {6.2832*f0*ld/coil_q}

* pad and ESD estimate
cpad rfin vss 80f

* mixer input
cmixer rfout vss 150f
.ends supply_board_coils
