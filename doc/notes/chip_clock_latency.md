# Latency of the chip's clock gate

The chip's gate of the benches (benches/chip_clock.inc: a buf_1 and an or2 on clock_request, sg13g2_lgcp_1 on the running 32 MHz clock, a buf_4 into the IP's clk pin) takes up to 31.69 ns at tt from clock_request at vdd/2 to the rise of the first full pulse at clk, past the one cycle (31.25 ns) planned as the datasheet's bound (`signoff sim benches/supply_line.toml chip_clock_latency --corner CORNER`, table below).

Cause: a request that reaches the latch just after it closes on a rising edge waits a whole period for the next edge, and that edge then reaches clk through the gate and the buf_4. The bound is therefore one period plus the time by which the latch closes after the source's edge and the clock path's delay. Any gate on the running clock has such an excess, since the request must come before the edge that it lets through.

Fix: none in the gate, which passes no runt at any of the 28 request times of each run. The datasheet's L is one cycle plus the chip's gate and clock path delay, 31.93 ns with the benches' gate at ss_cold (within the grid's 0.015 ns step), and the wake bench's ready_after row is taken through that same gate, so it counts the whole latency.

| Corner | Worst latency (ns) | Grid step (ns) | Runt pulses |
|---|---|---|---|
| tt | 31.686 | 0.015 | 0 |
| ss_cold | 31.928 | 0.015 | 0 |
| ss_hot | 31.912 | 0.015 | 0 |
| ff_hot | 31.563 | 0.015 | 0 |
| ff_cold | 31.560 | 0.015 | 0 |
