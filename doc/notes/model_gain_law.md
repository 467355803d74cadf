# Envelope model gain law

The first gain law of the envelope model came from a sweep of the reference current, with an .ac run at each point. Fitted at tt on the extracted core, it put the 1 dB point at a gate error of about 17 mV, so the model's wake-up with fast charge off read about 0.1 us longer than the transistors' 0.86 us.

Cause: along the reference current, casc moves with the gate (by about 70 mV where the gate is 14 mV low), and the lower casc takes gain of its own. While the bias chain charges, casc leads the gate, so the law charged the gate with casc's share.

Fix: two sweeps, each moving one node alone. The replica feed's multiplier moves the gate while casc stays within 0.5 mV, which puts the 1 dB point at about 25 mV. The always-on cascode leg's multiplier moves casc, and the gate's share of that sweep (through the replica's cascode M4) is taken out of the casc law. The model's gain shift is the sum of the two laws. With it the model's wake-up at tt reads 0.088 us with fast charge on and 0.859 us with it off, against the transistors' 0.085 and 0.860 us.

A feed multiplier of zero leaves the op without a solution and the .ac aborts, so the sweeps start at 0.02.

The bias transients first ran 1.2 us with fast charge on. With Cbyp typed ten times larger, casc was still settling after the release, so the two runs ended apart and the bench gave no figure at all. Both runs now last 4 us, and the model's path after the release is its own fit to that part of the run, where it first reused the fast-charge-off tail. With Cbyp ten times larger, the model's wake-up then read 0.24 us at tt and, in 10 us runs, 0.69 us at ss_cold, against 0.088 and 0.081 us as built. The planted fault that moves the model's figure is a different slip, S1 wired from casc to the diode node, which the envelope bench reads as 1.19 us at ss_cold.

