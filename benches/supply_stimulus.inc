* uncounted bench supply
vbench bench_supply 0 {vdd}

* default fast-charge count
.param fc_cycles=2

* clock through the chip gate
vclock clock_source 0 pulse(0 {vdd} 15.625n 1n 1n 14.625n 31.25n)
vhold hold_source 0 pwl(0 {vdd} {enable_time} {vdd} {enable_time+1n} {vdd*hold_after_enable}
+ {reopen_time} {vdd*hold_after_enable} {reopen_time+1n} {vdd})
xbuffer_hold hold_open hold_source bench_supply 0 sg13g2_buf_1
xchip_clock clock_source clock_request hold_open clk bench_supply chip_clock

* reset and en buffers
vreset reset_source 0 pwl(0 0 20n 0 21n {vdd})
venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {vdd})
xbuffer_reset rst_n reset_source bench_supply 0 sg13g2_buf_1
xbuffer_enable en enable_source bench_supply 0 sg13g2_buf_1

* fast-charge count bits
vcount3 count3_source 0 {vdd*floor(fc_cycles/8)}
vcount2 count2_source 0 {vdd*(floor(fc_cycles/4) - 2*floor(fc_cycles/8))}
vcount1 count1_source 0 {vdd*(floor(fc_cycles/2) - 2*floor(fc_cycles/4))}
vcount0 count0_source 0 {vdd*(fc_cycles - 2*floor(fc_cycles/2))}
xbuffer_count3 fc_cycles3 count3_source bench_supply 0 sg13g2_buf_1
xbuffer_count2 fc_cycles2 count2_source bench_supply 0 sg13g2_buf_1
xbuffer_count1 fc_cycles1 count1_source bench_supply 0 sg13g2_buf_1
xbuffer_count0 fc_cycles0 count0_source bench_supply 0 sg13g2_buf_1

* absolute tolerances of 1 uV and 1 pA, since the gate-level transient stopped with
* 'timestep too small' at a clock edge after small netlist changes, and these cleared it
* at ff and 85 C without moving any figure by 0.1%
.option vntol=1e-6 abstol=1e-12
