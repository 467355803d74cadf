# Release of fast charge at ff_cold

With fast charge from en, the envelope at ff_cold is within 1 dB of its settled value 36 ns after en. When fc_b was taken from an inverter on the buffered fc, one 2.44 GHz period at the fall of fc, 132.4 ns after en, read +1.09 dB, so the wake-up, the envelope's last entry into the window, was 0.133 us against the project's 0.1 us (wake bench at ff_cold, 0.033 to 0.052 us at the other corners).

Cause: the sequencer's fc reaches the IP with a 1 ns edge, and the buffer after it passes much of that slope on. An inverter on that slow fc switches only at its middle, so fc_b rose 0.42 ns after fc fell through vdd/2. S1's and S2's NMOS let go while their PMOS still conducted, and the two channel charges, which cancel when the gates cross together, landed apart: the charge node dipped by 100 mV and then rose by 57 mV, casc_bias rose by 180 mV, and the gate dipped by about 13 mV for 0.15 ns, which kicked rfout by about 20 mV within one period. The kick is largest at ff_cold, where the gain is highest.

Fix: fc and fc_b both come from a sharpened copy of fc_logic (a buf_1 into a buf_1 for fc and an inverter for fc_b, in blocks/simmer_wake.sp; an inv_4 since the note Release of fast charge at tt), so fc_b no longer waits for the middle of a slow edge at the port; the internal fc and fc_b were not probed. In a run of the wake deck that stopped at 212 ns the skew from fc_logic's crossing to fc_b's fell from 419 to 304 ps, and the period at the release read +0.20 dB. The wake bench at ff_cold (`signoff sim signoff/simmer_wake.toml wake --corner ff_cold`, extracted core) then reads the release at +0.20 dB and -0.20 dB and the wake-up at 0.0359 us, with ready 0.128 us after the envelope's last entry.
