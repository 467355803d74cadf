# Release of fast charge at tt

With S1 moved onto the gate, the CI run of commit 4c08c1b read the wake-up at tt as 0.133 us against the project's 0.1 us (row wake_worst_phase), while the other corners read 0.039 to 0.050 us. The envelope sat 0.33 dB low during fc, as S1 loads the gate, and at the fall of fc, 132.4 ns after en, one 2.44 GHz period read -1.34 dB.

Cause: fc_b came 92 ps after fc at the switches (a short run of the wake deck at tt to 0.22 us, extracted core). An inv_1 drives fc_b into the 64 um of PMOS of the four switched cascode bias legs, S1's PMOS and S2's, while fc drives a third of that gate width. S1's NMOS let go first, and its channel charge and gate feedthrough, no longer behind the 5 kOhm, reached the gate before the PMOS's opposite charge. The same deck with S2 held on read the same dip, and with S1 held on it read -0.29 dB, so the dip was S1's. A larger charge resistor (8, 10 and 15 kOhm) did not reduce it. Dummies with both ends on the gate, driven in antiphase, made it -1.85 dB, and S1's gates driven by slow inverters (2.2 ns edges) left -0.86 dB.

Fix: fc_b comes from a nand3_1 with its three inputs tied (blocks/simmer_wake.sp), whose pull-up is three times an inv_1's. The release was taken at each corner in short runs of the wake decks of that CI run, to 0.22 us, with fc_b's driver changed (the inv_1 row from the CI run itself), and read against the envelope 8 to 13 ns after the release:

| fc_b driver | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| inv_1 | -1.34 | -0.68 | -0.20 | +1.01 | +1.00 |
| nand2_1, inputs tied | -0.74 | -0.43 | -0.27 | +0.46 | +0.43 |
| nand3_1, inputs tied | -0.43 | -0.21 | -0.64 | -0.46 | -0.43 |
| nand2_2, inputs tied | -0.34 | +0.21 | -0.96 | -0.47 | -0.43 |

Each cell is the larger excursion of the envelope, in dB, at the release. The stronger the pull-up, the earlier fc_b leads fc (by 72 ps at tt with the nand2_2 and with an inv_4), which helps at tt and hurts at ss_hot. The nand3_1 leaves the most margin over the corners, and its stacked pull-down leaks less than an inv_1 (the supply bench at ff_hot and 85 C read idd_off 1.976 uA with the nand2_2, against 1.981 uA with an inv_4).

The CI run of commit a91903c (extracted core) reads the wake-up at 0.039 to 0.050 us over the corners, 0.046 us at tt. The wake bench's own runs at tt and ss_hot, with the nand3_1, read the release against the held copy at -0.45 and -0.64 dB.
