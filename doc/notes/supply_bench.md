# Supply bench: time step and the sequencer's leakage

With reltol of 1e-3, or a maximum step above 0.2 ns, the gate-level sequencer stopped the supply bench with 'Timestep too small' at a clock edge, and a looser run read the power-down current 20% high. The bench keeps reltol 1e-4 with a 0.2 ns step, and vntol of 1e-5 with abstol of 1e-11 cleared the same stop in a variant with the sequencer on its own supply. A run costs about 2.6 CPU minutes, against the 1 minute that the plan gave it.

At ff_hot the power-down current is 0.84 uA, of which the sequencer's leakage is about 0.56 uA (a run by hand with the sequencer on its own supply), against the plan's 0.3 uA share for the logic. The row's 2 uA still holds at every corner in the CI run on the schematic. No change was made.
