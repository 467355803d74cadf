# Reference ramping over 1 us

The bias_reference bench (`signoff sim signoff/simmer_wake.toml bias_reference`, extracted core) runs the reference as a step 0.5 us after en and as ramps of 0.3 and 1 us from en. With the 1 us ramp, ready rises 0.816 us after en at ss_cold and 0.628 us at ff_hot, and the gate reads -16.5 and -34.0 mV and casc -55.3 and -129.1 mV at ready against the settled values. The project's bounds from the 1 dB window are 10 mV on the gate and 20 mV on casc.

Cause: in these runs the detector had a single trip near half the reference (41 to 61% over the corners), and the sequencer started fast charge two edges later, so ready came while the ramp was at 82% of its value at ss_cold and 63% at ff_hot. The bias follows the reference that is there, and the rest arrives after ready through Rb and Rf. A single trip shows only that the reference has crossed its threshold, so no count can wait for the end of a ramp that it cannot see, and a longer hold would move ready past 0.25 us for a reference that arrives with en.

The detector has a second output, reference_high (ref_high at simmer_wake), from a second comparator on a tap of the same load. Its first trip comes at 39 to 51% of the nominal reference over the corners and the second at 1.28 to 1.32 times that current (50 to 66%). A step passes both within 6.4 ns, and a ramp passes them a time apart that grows with the ramp's length, from which the sequencer can size its wait.

Three attempts were recorded, each of which met the other reference cases: S1 of 6 um (-17.6 mV gate, -55.4 mV casc at ss_cold), S1 of 8 um (the figures above) and S1 of 6 um with a 3.8 kOhm series resistor (-16.4 and -55.7 mV, schematic core). The rows stay unmet in signoff/pending with these figures, and the datasheet requires the reference to rise from zero to its full value within 0.3 us, the ramp for which every row holds.
