# Worst clock phase of en

The wake and bias benches placed en 1 ns before a clock edge, so that ref_ok, which follows en by the detector's delay, missed that edge. With the chip's clock gate in the benches that phase is no longer the worst one. The gate passes the first rising edge after clock_request reaches its latch, so with en 1 ns before an edge the first edge that the sequencer sees comes a whole period later, and both trips are long past by then. The detector's delay also differs between the corners (3.2 to 7.5 ns for the later trip), so no single fixed time of en is the worst at every corner.

Ready after en is the time to the first gated edge at which both trips have been seen, plus a fixed count of edges. For a chip latency up to one cycle, that time is longest when the later trip lands just after an edge that the chip's gate passes, which costs a whole cycle on top of the trip's own delay, and shortest when the trip lands just before such an edge.

Fix: simmer.phase runs each deck first for a short span with en at 100 ns, reads the later trip's delay after en's source and the clk pin's lag behind the clock source, and then sets enable_time so that the trip lands 0.5 ns after a passed edge (the wake bench, for the latest ready) or 0.5 ns before one (the wake_late, bias and bias_reference benches, for the earliest ready, the shortest fast charge and, on a ramp, the shortest gap between the trips). After the run it checks that the trip landed there within 1.5 ns, and prints the offset as trip_to_edge_ns. The short run of wake_late lasts to 0.68 us, so it takes steps of up to 100 ps, since at 20 ps it brought the bench past its 20 minute time-out at ss_cold on a loaded machine.
