# Envelope model gain law

The first gain law of the envelope model came from a sweep of the reference current, with an .ac run at each point. Fitted at tt on the extracted core, it put the 1 dB point at a gate error of about 17 mV, so the model's wake-up with fast charge off read about 0.1 us longer than the transistors' 0.86 us.

Cause: along the reference current, casc moves with the gate (by about 70 mV where the gate is 14 mV low), and the lower casc takes gain of its own. While the bias chain charges, casc leads the gate, so the law charged the gate with casc's share.

Fix: two sweeps, each moving one node alone. The replica feed's multiplier moves the gate while casc stays within 0.5 mV, which puts the 1 dB point at about 25 mV. The always-on cascode leg's multiplier moves casc, and the gate's share of that sweep (through the replica's cascode M4) is taken out of the casc law. The model's gain shift is the sum of the two laws. With it the model's wake-up at tt reads 0.088 us with fast charge on and 0.859 us with it off, against the transistors' 0.085 and 0.860 us.

A feed multiplier of zero leaves the op without a solution and the .ac aborts, so the sweeps start at 0.02.
