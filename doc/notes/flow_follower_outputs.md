# Flow with outputs that follow en

The first routed run of the sequencer with bias_en, fc and clock_request taken from en without the clock read -14.27 ns of setup slack at the slow corner (`python3 flow/run.py build/flow`), on the paths from en to those three outputs.

Cause: each output kept the half-period output delay of the clocked outputs, and OpenSTA subtracts an output delay from a max delay bound, so the 2 ns bound from the asynchronous inputs became a required time of -13.6 ns.

Fix: flow/wake_seq.sdc gives the three outputs an output delay of 0 and the 2 ns bound both from en, rst_n, ref_ok and ref_high and from the clock's pin, and keeps the half-period budget on ready alone. The flow then ends with 0 violations and 0.52 ns of setup slack at the slow corner, on the path from released to fc.
