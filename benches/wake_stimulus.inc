.param enable_time=100n tone_amplitude=6.3246m
* the default fast-charge count
.param fc_cycles=8

* logic supply, clock, reset and fast-charge count through kit buffers
vlogic logic_source 0 {vdd}
rlogic logic_source logic_supply 1
vclock clock_source 0 pulse(0 {vdd} 15.625n 1n 1n 14.625n 31.25n)
vreset reset_source 0 pwl(0 0 20n 0 21n {vdd})
venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time+1n} {vdd})
vhigh high_source 0 {vdd}
xbuffer_clock clk clock_source logic_supply 0 sg13g2_buf_1
xbuffer_reset rst_n reset_source logic_supply 0 sg13g2_buf_1
xbuffer_enable en enable_source logic_supply 0 sg13g2_buf_1
xbuffer_high logic_high high_source logic_supply 0 sg13g2_buf_1

* fast-charge count, a bit each
vcount3 count3_source 0 {vdd*floor(fc_cycles/8)}
vcount2 count2_source 0 {vdd*(floor(fc_cycles/4) - 2*floor(fc_cycles/8))}
vcount1 count1_source 0 {vdd*(floor(fc_cycles/2) - 2*floor(fc_cycles/4))}
vcount0 count0_source 0 {vdd*(fc_cycles - 2*floor(fc_cycles/2))}
xbuffer_count3 fc_cycles3 count3_source logic_supply 0 sg13g2_buf_1
xbuffer_count2 fc_cycles2 count2_source logic_supply 0 sg13g2_buf_1
xbuffer_count1 fc_cycles1 count1_source logic_supply 0 sg13g2_buf_1
xbuffer_count0 fc_cycles0 count0_source logic_supply 0 sg13g2_buf_1
* Each wake deck runs both sequencers and uses its own copy's outputs.
xsequencer clk en logic_high rst_n fc_cycles3 fc_cycles2 fc_cycles1 fc_cycles0
+ bias_en fc ready bias_en_held fc_held ready_held logic_supply 0 wake_seq_pair_cosim

* -40 dBm at 2.44 GHz, into each copy through its own 50 Ohm
vtone tone 0 sin(0 {tone_amplitude} 2.44g)

* The transient runs at reltol 1e-3, looser than the other benches, because its
* figure is a 1 dB window and 1e-4 takes three times as long. 20 ps is 20 points a period.
* Trapezoidal integration, since gear's damping of the 2.44 GHz tanks at this step
* reads the settled gain 0.8 dB below the small-signal gain.
.option reltol=1e-3 method=trap
