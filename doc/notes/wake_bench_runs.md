# Wake bench: one Icarus image, one analysis

Three faults met while the wake bench was built, and one limit met later.

A second d_cosim instance in the same ngspice process stops the run ("This VVP simulation has already run and can not be reused"), because ngspice loads Icarus's library once. Every deck that co-simulates the sequencer therefore holds one copy of the circuit and one sequencer (rtl/wake_seq_cosim.sv), and the held copy and each reference case run in ngspice processes of their own.

An .ac analysis ahead of the transient used up the Icarus image, and the transient then ran with a sequencer of no inputs and no outputs. The small-signal gain that gain_db is held against comes from its own deck, benches/wake_small_signal.sp, in a second ngspice process, so the wake bench is a command bench.

With gear integration at a 20 ps step, the settled gain read 0.8 dB below the small-signal gain at tt and ss_cold (`signoff sim signoff/simmer_wake.toml wake`, schematic), because gear damps the 2.44 GHz tanks. The transient uses trapezoidal integration.

The wake transients set much of CI's CPU time: at ff_cold on an otherwise idle machine the woken copy's 1.25 us at a 20 ps step took 5.3 minutes, the held copy's 0.3 us 1.3 minutes and the run that places en 0.9 minutes. The held copy therefore starts at its operating point, with en and bias_en tied high and fc low, the state that the sequencer leaves after ready, and has no sequencer of its own; it runs for 0.3 us in a deck of its own beside the woken copy, and simmer.wake checks its drift over the last 0.2 us. The woken copy runs 1.1 us past en, or past a late reference: the specification's 1 us and the last 100 ns, in which every period must lie in the window. The model bench's transistor run stops 0.6 us past en, since the agreement needs only the envelope's last entry, which lies within 0.14 us of en at every corner; the wake bench's own run holds the whole 1.1 us. At ff_cold the held copy drifts by 0.006 dB over its last 0.2 us, and its level agrees with the settled gain of the run that held the sequencer's copy for 1 us (31.81 dB both; `signoff sim signoff/simmer_wake.toml wake --corner ff_cold`, extracted core).
