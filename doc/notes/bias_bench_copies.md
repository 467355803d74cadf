# Bias bench: one copy a deck

The first bias bench for the reference cases held four copies of simmer_wake (reference 0.5 us late, ramps of 0.3 and 1 us, and a held copy) in one deck with one sequencer image of four copies. Its operating point failed at ss_cold (gmin and source stepping, then the transient operating point, all failed, and every node read NaN), with each copy on the shared supply and again with each copy on its own board's supply. The same deck with one copy, or with the detector replaced by a resistor and two copies, failed alike with two copies and passed with one.

Cause: not found. Two copies of the extracted core and its bias in one matrix fail where one passes, with the same netlist and options.

Fix: each case runs in an ngspice process of its own (simmer/bias_reference.py), as the wake bench's woken and held copies do, from the bias bench's own deck with the reference's delay or ramp set anew. The reference-at-en run gives the settled values that the other cases are held against.
