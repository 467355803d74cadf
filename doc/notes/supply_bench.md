# Supply bench: time step and the sequencer's leakage

With reltol of 1e-3, or a maximum step above 0.2 ns, the gate-level sequencer stopped the supply bench with 'Timestep too small' at a clock edge, and a looser run read the power-down current 20% high. The bench keeps reltol 1e-4 with a 0.2 ns step, and vntol of 1e-5 with abstol of 1e-11 cleared the same stop in a variant with the sequencer on its own supply. A run costs about 2.6 CPU minutes, against the 1 minute that the plan gave it.

At ff_hot the power-down current is 0.84 uA, of which the sequencer's leakage is about 0.56 uA (a run by hand with the sequencer on its own supply), against the plan's 0.3 uA share for the logic. The row's 2 uA still holds at every corner in the CI run on the schematic. No change was made.

After the cascode bias and the core were changed, the CI run of commit 423a43c stopped the supply bench again with 'Timestep too small' at a rising clock edge (516 ns, node xbuffer_clock.net1), at ff and 85 C only, so idd_off had no value there. The same deck run by hand with vntol of 1e-6 and abstol of 1e-12 finished with idd_off_ua of 0.992 against 0.992 in the part that had run before the stop, and method=trap or rshunt of 1e12 Ohm also cleared it. The bench now uses the tighter tolerances.

With the stock flow's routed netlist in place of the Yosys netlist (85 cells with the input buffers and the clock tree, against about 40), the bench stopped again with 'Timestep too small' on the inner node of the bench's clock buffer (sg13g2_buf_1), at tt and ff_hot at 85 C. rshunt of 1e12 Ohm and method=trap each left ff_hot failing, and the instance order and maxord=2 changed nothing. A maximum step of 0.1 ns in place of 0.2 ns cleared every corner (`signoff sim signoff/simmer_wake.toml supply` in a copy of commit 0b6428f), but it doubled a run to about 4.5 minutes, and the CI run of commit 77a2e75 took 1219 s, past its 20 minutes. The clock now enters through a sg13g2_buf_4, as it would from a clock tree, with the 0.2 ns step: tt and ff_hot at 85 C then ran through and gave idd_off of 0.2216 and 1.1325 uA, against 0.2210 and 1.1339 uA with the 0.1 ns step behind the buf_1. The routed netlist leaks more than the Yosys one: idd_off at ff_hot rose from 0.99 to 1.13 uA, against the specification's 2 uA.
