# Release of fast charge at ff_cold

With fast charge from en, the envelope at ff_cold is within 1 dB of its settled value 36 ns after en, but one 2.44 GHz period at the fall of fc, 132.4 ns after en, reads +1.08 dB. The wake-up, the envelope's last entry into the window, is therefore 0.133 us against the project's 0.1 us (wake bench, CI run of eeb124d; 0.033 to 0.052 us at the other corners, where the release stays inside the window).

Cause: S1 and S2 open in a fraction of a period at the highest-gain corner, and their channel charge and the gate's step through the released switches kick the amplifier for about one period. The kick is the same with fc from the first clock edge, but the earlier release at tt and the other corners lands inside the window, and the old wake-up of 0.119 to 0.146 us hid it behind the settling.

Fix: none yet. The dummies on the gate side are to be sized for the channel charge that lands on the gate when S1 narrows and its resistor moves to the diode side, and the release can be slowed by the kit buffers that drive fc. The row stands in signoff/pending.
