.include chip_clock.inc

* simmer.phase places en against the clock at each corner
.param enable_time=100n
* default fast-charge count
.param fc_cycles=2

* logic supply, clock and reset
vlogic logic_source 0 {vdd}
rlogic logic_source logic_supply 1
vclock clock_source 0 pulse(0 {vdd} 15.625n 1n 1n 14.625n 31.25n)
vreset reset_source 0 pwl(0 0 20n 0 21n {vdd})
venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {vdd})
* held copies' en
vheld held_source 0 {vdd}
xbuffer_reset rst_n reset_source logic_supply 0 sg13g2_buf_1
xbuffer_enable en enable_source logic_supply 0 sg13g2_buf_1
xbuffer_held held_enable held_source logic_supply 0 sg13g2_buf_1
xbuffer_low logic_low 0 logic_supply 0 sg13g2_buf_1

* chip clock gate
xchip clock_source clock_request logic_low clk logic_supply chip_clock

* fast-charge count bits
vcount3 count3_source 0 {vdd*floor(fc_cycles/8)}
vcount2 count2_source 0 {vdd*(floor(fc_cycles/4) - 2*floor(fc_cycles/8))}
vcount1 count1_source 0 {vdd*(floor(fc_cycles/2) - 2*floor(fc_cycles/4))}
vcount0 count0_source 0 {vdd*(fc_cycles - 2*floor(fc_cycles/2))}
xbuffer_count3 fc_cycles3 count3_source logic_supply 0 sg13g2_buf_1
xbuffer_count2 fc_cycles2 count2_source logic_supply 0 sg13g2_buf_1
xbuffer_count1 fc_cycles1 count1_source logic_supply 0 sg13g2_buf_1
xbuffer_count0 fc_cycles0 count0_source logic_supply 0 sg13g2_buf_1
