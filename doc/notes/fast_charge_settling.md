# Fast-charge settling of the gate

With a 10 kOhm series resistor between S1 and the gate, the bias bench (`signoff sim signoff/simmer_wake.toml bias --corner ss_cold`, schematic) gave a gate settling time of 287 ns, past the 250 ns of fc. The wake bench at tt with that resistor gave 0.103 us and an envelope within 0.05 dB of its settled value while fc was high.

Cause: once the cascode bias legs ran at an eighth of Iref, casc rose slowly, the replica sank no current until it had, and the diode node and the gate overshot to about 1.05 V and 0.93 V before they came back through the resistor and S1.

Fix: the resistor is 5 kOhm, and the four legs that fc switches in were made twice the always-on leg (doubled source and diode, halved resistor), so casc kept its settled value with nine times the current during fc. The gate then settled in 190 ns at ss_cold. The always-on leg later grew for matching (the note on the cascode bias leg's mismatch), which leaves three times the current during fc and a settling time of 163 ns at ss_cold.

The settling times are read through a 5 ns low-pass in the bench. At the fall of fc the gate steps by more than 2 mV for under a nanosecond, which the tone's envelope never sees, and three of twenty mismatch samples read 250 ns from that step alone.
