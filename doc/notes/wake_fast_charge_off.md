# Wake bench with fast charge off

The first `make wake-compare` ran the fast-charge-off case (fc_cycles = 0, 9 us) for about 40 CPU minutes a corner and then gave no figure: "fc never rises after en".

Cause: the measurement always took the gate and casc errors at the fall of fc, so it refused a run in which fc stays low, as it must with fast charge off.

Fix: `--fast-charge-off` makes the measurement require fc to stay low after en and leave out the two errors. Without it, a run whose fc never rises still fails. Both cases are pytest cases.
