.include sequencer_stimulus.inc

* -40 dBm tone
.param tone_amplitude=6.3246m
vtone tone 0 sin(0 {tone_amplitude} 2.44g)

* reltol 1e-3, looser than the other benches, since the figure is a 1 dB window and 1e-4
* takes three times as long
* trapezoidal, since gear damps the 2.44 GHz tanks at the 20 ps step (20 points a period)
* and reads the settled gain 0.8 dB below the small-signal gain
.option reltol=1e-3 method=trap
