# Reference detector second comparator current

With the second comparator's NMOS gated by its own tap, the detector drew 15.1 uA with the reference on at ff_cold, against 10.9 uA before (deck of the detector alone). Gating that NMOS from the bottom of the load instead removed the current but spread the ratio of the two trips from 1.20 to 1.29 over tt, ss_cold, ff_cold and ff_hot, and slowed the second trip at ss_cold to 7.5 ns.

Cause: the tap settles only 0.1 to 0.15 V below its value at the trip, so an NMOS gated there stays on in the on state while the PMOS above it is fully on. It must take the tap as its gate for the two comparators to trip at the same gate voltages, which keeps the ratio on the resistors.

Fix: the NMOS path runs through a release switch that the comparator's own output opens, and a minimum NMOS gated by the first comparator's inverted output resets the second one. The on current is 7.1 to 10.4 uA over the corners. reference_high therefore holds until reference_present falls, so it can neither rise first nor chatter, which matches a sequencer that clears its copy of ref_high with ref_ok.
