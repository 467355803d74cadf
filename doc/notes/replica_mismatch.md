# Replica mismatch

With a replica M3 of one 4 um finger, the bias bench's mismatch run (`signoff sim signoff/simmer_wake.toml bias --corner tt`, 20 samples, schematic) gave M1's current between 0.86 and 1.06 times forty times the replica's, a sigma of 5.4%.

Cause: one finger of 4 um by 0.13 um has a threshold mismatch of several millivolts, and at M1's gm over I it moves the copied current by about 5%.

Fix: M3 and M4 have two fingers each, at a ratio of 20, and Iref is 125 uA. The same run then gave 0.89 to 1.05. The project row on this ratio is 0.85 to 1.15, which holds M1's gm within about 7% and S21 within about 0.6 dB.
