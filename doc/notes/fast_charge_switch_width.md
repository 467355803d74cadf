# Fast-charge switch width

With S1 as a transmission gate of 2 um devices and fc cut to three cycles, the bias bench with the sequencer co-simulated (`signoff sim signoff/simmer_wake.toml bias --corner ss_cold`, extracted core) read the gate 33.2 mV below its settled value at ready, and the reference-0.5-us-late case of the bias_reference bench 11.2 mV below it with 6 um devices. The gate law of the envelope model gives about 0.4 dB for 10 mV at ss_cold, so 33 mV would leave ready 1.3 dB from the settled gain.

Cause: at 1.08 V and -40 C the diode node sits at 0.66 V, where both halves of the transmission gate are barely on. Its on-resistance was about three times the 5 kOhm series resistor, so the gate's 2.3 pF charged with a time constant near 50 ns, against 11 ns for the resistor alone, and three cycles are under two time constants.

Fix: S1 is a transmission gate of two 2 um fingers (4 um) on each side. It sits on the gate, with xrcharge on its diode side, and with fast charge from en the gate tracks the diode node from en on. The bias bench (CI run of commit a91903c, extracted core) reads the gate 2.1 mV from its settled value at ready at ss_cold, and within 2 mV 153 ns after en. Two fingers of 1 um read 8.4 mV and 532 ns (the note Noise of the fast-charge branch).
