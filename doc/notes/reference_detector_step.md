# Reference detector bench at ff_hot

After S1 moved onto the gate, the reference_detector bench stopped at ff_hot, both at its own 85 C and in the run that the power-down rows take at 85 C, with 'timestep too small' at 18.01 us, at ref_high's trip on the rising ramp. ngspice named the bench's own en buffer (CI run of commit 4c08c1b). No detector row had a value at ff_hot.

Cause: the deck instantiates the whole IP and runs 25.5 us at steps of up to 2 ns, and the second comparator's regenerative trip needs far shorter ones. The changed core moved the run onto a step sequence that ngspice could not shrink through at that trip. Absolute tolerances of 1 uV and 1 pA, and itl4=100, stopped at the same time point, while trapezoidal integration at 2 ns, a 1 ns step, or gmin=1e-15 each ran through (hand runs of the CI deck at ff_hot).

Fix: benches/reference_detector.sp steps at most 1 ns. All ten runs then pass, and the rows read the same worst figures as the CI run of 0314e68 (delay 5.09 to 6.34 ns, trip ratio 1.279 to 1.316, `signoff sim signoff/simmer_wake.toml reference_detector`). The bench's wall time over its ten runs grew from 9 to 22 minutes in CI.
