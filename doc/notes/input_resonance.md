# Input and output resonances below the band

With the planned Lg of 12.5 nH and Ld of 17 nH, the schematic's input matched best at 2.30 GHz and its gain peaked at 2.20 GHz, so S11 was -9.2 dB at 2.44 GHz and -7.6 dB at 2.50 GHz.

Cause: the 80 fF pad, the estimated wire loads, M2's drain junction and the mixer's 150 fF add to the capacitances that the plan's coil values assumed.

Fix: Lg is 11.2 nH and Ld 14 nH. The S-parameter bench at tt, run by hand on the schematic, then gives S11 of -11.9 dB and S21 of 14.8 dB across the band.
