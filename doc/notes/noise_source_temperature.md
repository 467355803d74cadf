# Source resistor temperature in .noise

A source resistor given temp=16.85 made thermal noise at 317 K, not 290 K, because ngspice-45 adds tnom (27 C) to a resistor's instance temp in its noise. The noise figure read about 0.2 dB high.

Fix: the noise bench gives the source resistor temp=-10.15, which gives 290 K at every corner. The test pad deck in tests/cases checks this at 85 C.
