# Paths through a flip-flop's clear

With the output bound in place, OpenSTA reported no path from ref_ok to fc or clock_request, so the fall of ref_ok, which reaches those outputs only by clearing released and ready, was left untimed while every figure looked clean.

Cause: OpenSTA times no path through a clear or preset arc (RESET_B to Q) unless sta_preset_clear_arcs_enabled is set, and reports the recovery check at RESET_B as the path's end.

Fix: the timing script in flow/run.py sets sta_preset_clear_arcs_enabled before it reads the design, so ref_ok to fc and to clock_request are timed against the 2 ns bound (0.80 and 0.93 ns of slack at the slow corner in the run that found it). The same script fails if the enable of the clock gate sg13g2_lgcp_1 has no timed path at either delay.
