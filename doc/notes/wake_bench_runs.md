# Wake bench: one Icarus image, one analysis

Three faults met while the wake bench was built.

A second d_cosim instance in the same ngspice process stops the run ("This VVP simulation has already run and can not be reused"), because ngspice loads Icarus's library once. The woken and the held-high circuits therefore run side by side in one transient, driven by one image that holds two wake_seq instances (rtl/wake_seq_pair_cosim.sv).

An .ac analysis ahead of the transient used up the Icarus image, and the transient then ran with a sequencer of no inputs and no outputs. The small-signal gain that gain_db is held against now comes from its own deck, benches/wake_small_signal.sp, in a second ngspice process, so the wake bench is a command bench.

With gear integration at a 20 ps step, the settled gain read 0.8 dB below the small-signal gain at tt and ss_cold (`signoff sim signoff/simmer_wake.toml wake`, schematic), because gear damps the 2.44 GHz tanks. The transient now uses trapezoidal integration.
