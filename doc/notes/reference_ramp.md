# Reference rising after en

The detector trips twice on a rising reference, at ref_ok and at ref_high, whose currents stand in the ratio of the load's tap (1.27 to 1.33). The sequencer counts the cycles between the two synchronised trips. A gap of at most one cycle is taken as a step, and a longer gap as a ramp, which adds RAMP_MULTIPLE (16) cycles of wait for each cycle of the gap before fast charge is counted out. With this, a reference rising linearly over 1 us meets the gate and casc bounds at ready at every corner (bias_reference bench, rows gate_at_ready_long_ramp and casc_at_ready_long_ramp), where the single trip left the gate 16.5 to 34 mV and casc 55 to 129 mV short.

A rise whose two trips come within one cycle is taken as a step, so ready comes about four cycles after the second trip. That is too early for a rise that still has most of its way to go. At the sf_hot crossing (trips at 33.8 and 43.0% of the nominal reference), with en placed so that the later trip just catches a clock edge, `make reference-limits` (extracted core, build/runs/reference_limits) gave:

| Rise | Holds | Misses | Holds again from |
|---|---|---|---|
| linear, ramp time | 0.15 us (casc -0.9 mV) | 0.2 to 0.5 us (casc -24 to -119 mV) | 0.7 us |
| first order, time constant | 40 ns (casc -12.9 mV) | 50 ns to 0.3 us (casc -22.5 mV and more) | 0.5 us (casc -15.1 mV) |

The datasheet's limits are the last rise that holds below the band: 0.15 us linear and a 40 ns time constant. The band comes from the one-cycle resolution of the gap against the small ratio of the trips, which the 80% ceiling on the second trip and the spread of the first over the crossings (33.8 to 61.7%) set. A ramp's trips come (b - a) R apart, so at sf_hot every linear ramp shorter than about two cycles over 0.092 (0.68 us) can read as a step. A step's own trips come 1.6 to 3.3 ns apart, so a clock edge can fall between them, and a gap of one cycle must count as a step to keep ready within 0.25 us.
