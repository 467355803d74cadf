# Release of fast charge at ff_cold

With fast charge from en, the envelope at ff_cold is within 1 dB of its settled value 36 ns after en, but one 2.44 GHz period at the fall of fc, 132.4 ns after en, reads +1.08 dB. The wake-up, the envelope's last entry into the window, is therefore 0.133 us against the project's 0.1 us (wake bench, CI run of eeb124d; 0.033 to 0.052 us at the other corners, where the release stays inside the window).

Cause: the excursion sits on the fall of fc, so the release of S1 and S2 makes it, and at the highest-gain corner it passes the window. Which of the two switches' channel charge, or the gate's step through them, sets it has not been shown by a run with one of them changed. Before fast charge came from en, the envelope entered the window only after the release, so a kick there could not show as a late exit.

Fix: none yet. The dummies on the gate side are to be sized for the channel charge that lands on the gate when S1 narrows and its resistor moves to the diode side, and the release can be slowed by the kit buffers that drive fc. The row stands in signoff/pending.
