# Reference detector second trip level

With the first trip kept near its earlier level (a 93 kOhm load, first trip 43.8 to 56.9% over the five corners), the second trip came at 87.3% of the nominal reference at the ss_cold_bcs crossing (`signoff sim benches/crossings.toml reference_detector --corner ss_cold_bcs`), above the 80% that lets a reference at the low end of its tolerance qualify without the sequencer's timeout.

Cause: both trips are a PMOS threshold over an rppd resistance. Slow transistors in the cold raise the threshold and bcs resistors lower the resistance, so that crossing trips 1.2 times higher than ss_cold with wcs resistors, and the first trip there was already 68.4%.

Fix: the load is 12% longer (104 kOhm with 15.4 kOhm above it at typical). The second trip is 78.8% at ss_cold_bcs and at most 66.2% over the five corners, and the first trip falls to 39.3 to 51.3% over the five corners and to 33.8% at sf_hot. Mismatch moves both trips by about 3 percentage points (one standard deviation over 20 samples at ss_cold on the kit's mismatch sections, deck of the detector alone), mostly through the copy, so the margin at that crossing holds only at the nominal point. The ramp wait of the sequencer must be sized for the lower trips at the lowest-trip crossing.
