# Wake bench: one Icarus image, one analysis

Three faults met while the wake bench was built, and one limit met later.

A second d_cosim instance in the same ngspice process stops the run ("This VVP simulation has already run and can not be reused"), because ngspice loads Icarus's library once. Every deck that co-simulates the sequencer therefore holds one copy of the circuit and one sequencer (rtl/wake_seq_cosim.sv), and the held copy and each reference case run in ngspice processes of their own.

An .ac analysis ahead of the transient used up the Icarus image, and the transient then ran with a sequencer of no inputs and no outputs. The small-signal gain that gain_db is held against comes from its own deck, benches/wake_small_signal.sp, in a second ngspice process, so the wake bench is a command bench.

With gear integration at a 20 ps step, the settled gain read 0.8 dB below the small-signal gain at tt and ss_cold (`signoff sim signoff/simmer_wake.toml wake`, schematic), because gear damps the 2.44 GHz tanks. The transient uses trapezoidal integration.

Ten runs of the wake transient, in the wake and model benches, set CI's wall time, which passed 1100 s of the 20 minutes when the woken and the held copies shared one transient of 1.75 us. The held copy needs only its last 0.5 us settled, so it runs in a deck of its own for 1 us beside the woken copy's 1.75 us, each in its own ngspice process. Its envelope drifts by 0.02 dB at most over 0.5 to 1 us, and its level at 1 us lies within 0.006 dB of its level at 1.75 us.
