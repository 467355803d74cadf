# Fast-charge switch width

With S1 as a transmission gate of 2 um devices and fc cut to three cycles, the bias bench with the sequencer co-simulated (`signoff sim signoff/simmer_wake.toml bias --corner ss_cold`, extracted core) read the gate 33.2 mV below its settled value at ready, and the reference-0.5-us-late case of the bias_reference bench 11.2 mV below it with 6 um devices. The gate law of the envelope model gives about 0.4 dB for 10 mV at ss_cold, so 33 mV would leave ready 1.3 dB from the settled gain.

Cause: at 1.08 V and -40 C the diode node sits at 0.66 V, where both halves of the transmission gate are barely on. Its on-resistance was about three times the 5 kOhm series resistor, so the gate's 2.3 pF charged with a time constant near 50 ns, against 11 ns for the resistor alone, and three cycles are under two time constants.

Fix: S1 is four fingers of 2 um (8 um) on each side, with dummies of two fingers of 2 um (4 um), and the series resistor stays 5 kOhm so the RF is still kept off the diode node. Its larger junctions sit on the charge node behind the resistor. The gate error at ready at ss_cold is then -1.5 mV with the reference at en, -6.3 mV with the reference 0.5 us late and -4.4 mV with a 0.3 us ramp (extracted core). A shorter series resistor (3.8 kOhm) alone gave -6.8 and -4.6 mV in the same two cases on the schematic, and two fc cycles gave -8.7, -28.1 and -20.7 mV, so three cycles is the smallest count that holds.
