# Input and output resonances below the band

With the planned Lg of 12.5 nH and Ld of 17 nH, the schematic's input matched best at 2.30 GHz and its gain peaked at 2.20 GHz, so S11 was -9.2 dB at 2.44 GHz and -7.6 dB at 2.50 GHz.

Cause: the 80 fF pad, the estimated wire loads, M2's drain junction and the mixer's 150 fF add to the capacitances that the plan's coil values assumed.

Fix: Lg is 12.5 nH and Ld 15.3 nH, from the particle swarm's sizing on the schematic (sizing/README.md). With the extracted core, the S-parameter bench at tt (`signoff sim signoff/simmer_wake.toml sparam --corner tt`) gives S11 of at most -13.7 dB and S21 of at least 12.1 dB across the band. The gain still peaks near 2.2 GHz, below the band.
