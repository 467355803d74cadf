.subckt chip_clock clock_source clock_request hold_open clk bench_supply
* request or hold
xbuffer_request request clock_request bench_supply 0 sg13g2_buf_1
xhold enable request hold_open bench_supply 0 sg13g2_or2_1

* latch gate on the clock
* a request reaches clk up to a period plus the gate's delay later, and its fall never
* clips a pulse in progress
xgate gated clock_source enable bench_supply 0 sg13g2_lgcp_1

* clock tree buffer
* a buf_4, since behind a buf_1 the routed netlist stopped the transient at that buffer's
* inner node
xbuffer_clock clk gated bench_supply 0 sg13g2_buf_4
.ends chip_clock
