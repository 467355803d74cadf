# Crossings of the ranges

The corners of the sign-off pair slow transistors with the low supply and the worst-case passives, and fast transistors with the high supply and the best-case passives. The specification's ranges also allow the crossings below. Each block's shortest benches (sparam, noise, bias and headroom, whose decks hold every block) were run once at each crossing, outside CI, with `make crossings` on commit 1229753, on the extracted core and the schematics of the other blocks. ss_cold is a corner of the sign-off and is repeated here for comparison.

| Crossing | Process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs |
| fs_cold | fs | 1.08 V | -40 C | wcs |
| sf_hot | sf | 1.08 V | 85 C | wcs |

| Crossing | S21, dB | S11, dB | k | \|delta\| | NF, dB | gate settling, ns | M1 margin, mV | M3 margin, mV | M4 margin, mV | copy margin, mV |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 12.57 | -12.64 | 2.83 | 0.906 | 1.80 | 163 | 81.1 | 99.6 | 263 | 76.8 |
| ff_hot_low | 11.62 | -13.22 | 2.64 | 0.882 | 2.61 | 76 | 42.9 | 47.3 | 65.2 | 193 |
| ss_cold_bcs | 12.27 | -13.29 | 2.99 | 0.890 | 1.82 | 145 | 49.5 | 68.3 | 297 | 112 |
| ff_cold_wcs | 13.27 | -11.42 | 2.62 | 0.901 | 1.76 | 95 | 123 | 128 | 107 | 346 |
| fs_cold | 12.51 | -11.64 | 2.66 | 0.902 | 1.79 | 142 | 83.3 | 96.7 | 171 | 137 |
| sf_hot | 11.87 | -13.60 | 2.56 | 0.900 | 2.59 | 113 | 79.1 | 89.7 | 119 | 80.4 |

Every row of the specification holds at every crossing. The NF stretch row of 3 dB holds too, at 2.61 dB at worst. The project's headroom rows of 50 mV miss at two crossings: M1 and M3 at ff_hot_low, and M1 at ss_cold_bcs. The note on the cascode bias headroom gives the cause and the attempt made, and the misses stand in signoff/pending. M2's margin is above 560 mV and the PMOS feed's above 310 mV at every crossing.

## Fast charge on and off

`make wake-compare` runs the wake bench at tt and ss_cold with the default fc_cycles of 8 and with fc_cycles of 0, which leaves fast charge off, as in the usual design biased through Rb alone, on the same transistors. Both use the extracted core. With fast charge off, ready waits 256 cycles, so that run lasts 9 us for the woken copy and for the held copy. The table is from `make wake-compare` on commit 34cd3e4, whose wake bench runs the held copy in a deck of its own. The bench's earlier form, with both copies in one transient, gave 0.085 and 0.860 us at tt and 0.082 and 1.132 us at ss_cold on commit d29bcdb.

| Corner | wake-up, fast charge on | wake-up, fast charge off | ratio | settled gain, on and off |
|---|---|---|---|---|
| tt | 0.085 us | 0.860 us | 10.1 | 31.80 and 31.81 dB |
| ss_cold | 0.082 us | 1.134 us | 13.8 | 32.71 and 32.71 dB |

Fast charge off misses the specification's 1 us at ss_cold, which the fast-charge network is there to meet. With it on, the envelope at tt stayed within 0.48 dB of its settled value while fc was high from 10 ns after its first entry into the window, and within 0.58 dB at ss_cold, where the gate's own overshoot lifts the gain for a while. The loading of the gate through S1, which held the envelope 0.4 to 1.2 dB low before the series resistor, no longer shows. Those two envelope figures were read from the raw files of the runs of commit d29bcdb.
