* the chip's clock gate, on the bench's logic supply and outside the IP
* the latch is transparent while the running clock is low, so clock_request rising
* opens the gate for the next rising edge, at most one period later, and falling
* never clips the pulse in progress
.subckt chip_clock clock_source clock_request hold_open clk bench_supply
* request or hold
xbuffer_request request clock_request bench_supply 0 sg13g2_buf_1
xhold enable request hold_open bench_supply 0 sg13g2_or2_1

* latch gate on the running clock
xgate gated clock_source enable bench_supply 0 sg13g2_lgcp_1

* into the IP's clk pin through a buf_4, as from a clock tree, since behind a buf_1
* the routed netlist stopped the transient at that buffer's inner node
xbuffer_clock clk gated bench_supply 0 sg13g2_buf_4
.ends chip_clock
