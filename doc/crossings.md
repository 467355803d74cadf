# Crossings of the ranges

The corners of the sign-off pair slow transistors with the low supply and the worst-case passives, and fast transistors with the high supply and the best-case passives. The specification's ranges also allow the crossings below. Each block's shortest benches (sparam, noise, bias, bias_reference and headroom, whose decks hold every block) were run once at each crossing, outside CI, with `make crossings` on the circuits and benches of commit df90ca7, on the extracted core and the schematics of the other blocks. ss_cold is a corner of the sign-off and is repeated here for comparison.

| Crossing | Process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs |
| fs_cold | fs | 1.08 V | -40 C | wcs |
| sf_hot | sf | 1.08 V | 85 C | wcs |

| Crossing | S21, dB | S11, dB | k | \|delta\| | NF, dB | gate at ready, reference at en, late, 0.3 us ramp, mV | M1 margin, mV | M3 margin, mV | M4 margin, mV | copy margin, mV |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 12.27 | -13.28 | 3.14 | 0.907 | 1.90 | -1.3, -6.1, -4.2 | 75.7 | 93.7 | 270 | 89.3 |
| ff_hot_low | 11.32 | -14.15 | 3.07 | 0.883 | 2.79 | 0.6, 0.6, 0.5 | 38.5 | 42.5 | 69.9 | 204 |
| ss_cold_bcs | 11.90 | -14.16 | 3.49 | 0.891 | 1.97 | -0.2, -0.8, 0.2 | 44.9 | 63.2 | 302 | 123 |
| ff_cold_wcs | 13.01 | -11.89 | 2.90 | 0.902 | 1.86 | -0.2, -0.3, -0.5 | 117 | 121 | 115 | 359 |
| fs_cold | 12.26 | -12.18 | 2.95 | 0.903 | 1.90 | -2.5, -3.8, -2.6 | 78.9 | 91.8 | 176 | 147 |
| sf_hot | 11.57 | -14.42 | 2.85 | 0.901 | 2.72 | -0.2, -0.5, -6.3 | 72.6 | 82.7 | 126 | 94.6 |

Every row of the specification holds at every crossing, and so does the NF stretch row of 3 dB, at 2.79 dB at worst. With the default fc_cycles of 3, the gate and casc at ready stay within the project's 10 and 20 mV for the reference at en, 0.5 us late and on a 0.3 us ramp at every crossing, which is what sets the default (the note on the fast-charge switch width). The 1 us ramp misses at every crossing, as at the corners (the note on the reference's ramp). The project's headroom rows of 50 mV miss at two crossings: M1 and M3 at ff_hot_low, and M1 at ss_cold_bcs. The note on the cascode bias headroom gives the cause and the attempts made, and the misses stand in signoff/pending. M2's margin is above 570 mV, the PMOS feed's above 310 mV and the reference copy's above 220 mV at every crossing.

## Fast charge on and off

`make wake-compare` runs the wake bench at tt and ss_cold with the default fc_cycles of 2 and with fc_cycles of 0, which leaves fast charge off, as in the usual design biased through Rb alone, on the same transistors. Both use the extracted core, with en placed so that the detector's later trip just misses a clock edge, as in the wake bench. With fast charge off, ready waits 256 cycles, so that run lasts 9 us. The table is from `make wake-compare` on the circuits and benches of commit 0314e68.

| Corner | wake-up, fast charge on | wake-up, fast charge off | ratio | settled gain, on and off |
|---|---|---|---|---|
| tt | 0.041 us | 0.837 us | 20.3 | 31.61 and 31.61 dB |
| ss_cold | 0.051 us | 1.114 us | 21.7 | 32.50 and 32.50 dB |

Fast charge off misses the specification's 1 us at ss_cold, which the fast-charge network is there to meet. With it on, the gate follows the diode node from en, so the envelope is in the window before the reference has been qualified.
