# Wake bench: one Icarus image, one analysis

Three faults met while the wake bench was built, and one limit met later.

A second d_cosim instance in the same ngspice process stops the run ("This VVP simulation has already run and can not be reused"), because ngspice loads Icarus's library once. The woken and the held-high circuits therefore ran side by side in one transient, driven by one image that holds two wake_seq instances (rtl/wake_seq_pair_cosim.sv). Each now runs in an ngspice process of its own with that image, as the last paragraph says.

An .ac analysis ahead of the transient used up the Icarus image, and the transient then ran with a sequencer of no inputs and no outputs. The small-signal gain that gain_db is held against now comes from its own deck, benches/wake_small_signal.sp, in a second ngspice process, so the wake bench is a command bench.

With gear integration at a 20 ps step, the settled gain read 0.8 dB below the small-signal gain at tt and ss_cold (`signoff sim signoff/simmer_wake.toml wake`, schematic), because gear damps the 2.44 GHz tanks. The transient now uses trapezoidal integration.

With the model bench beside it, ten runs of the wake transient of about seven CPU minutes each set CI's wall time, which reached 1219 s on commit 77a2e75 and 1097 to 1158 s on the next three commits, against 20 minutes. The held copy needs only its last 0.5 us settled, so it now runs in a deck of its own for 1 us beside the woken copy's 1.75 us, each in its own ngspice process with the image of both sequencers. In the CI run of aa17897 the held copy's envelope drifted by 0.02 dB at most over 0.5 to 1 us, and its level at 1 us lay within 0.006 dB of its level at 1.75 us.

