# Cascode bias headroom at 1.08 V

The first headroom bench (`signoff sim signoff/simmer_wake.toml headroom --corner tt`, then each other corner, schematic with estimated wire loads) gave margins of Vds over Vdsat of -28 mV for M1 and -38 mV for M3 at ss_cold, -20 mV and -42 mV at ff_cold, and -89 mV for the PMOS copy of the cascode bias leg at ss_hot.

Cause: casc was a diode Vgs over a triode device, whose drop follows the mobility and shrank in the cold while M1's Vdsat stayed near 0.19 V. The PMOS copies ran at a Vdsat of 0.19 to 0.26 V behind a series switch, where vdd less casc leaves about 0.2 V at 1.08 V. A longer triode device (1 by 3 um) lifted the cold corners only to 23 mV and pushed ff_hot's M4 to -52 mV. A diode of 0.26 um length put casc 120 mV low, since the kit's short devices have the higher threshold.

Fix, in four parts, each taken from the same bench at all five corners:
- the bottom of each leg is a rppd resistor, whose drop of about 0.21 V hardly moves with process or temperature;
- the PMOS mirror runs near weak inversion (W/L of 640 at 0.5 um), for a copy Vdsat of 0.10 to 0.14 V, and the always-on leg has no series switch;
- M1 and M2 run at 2.7 mA in 40 fingers rather than 4.1 mA, which lowers Vgs2 and M1's Vdsat; at 4.1 mA the budget vdd = Vgs2 + Vds1 + Vsd of the copy had no room left at ss_hot;
- M4's fingers are 6 um against M3's 4 um. With equal densities M3's Vds sat 25 to 40 mV below M1's, because M2's drain near vdd lowers its Vgs by drain-induced barrier lowering while M4's drain sits at the diode node.

Every margin was then between 56 and 842 mV at the five corners. The PMOS copies at 0.5 um carry 9% more current into the replica than Iref, from their output conductance at the diode node's higher Vsd, so M1 runs at 2.7 mA rather than 2.5 mA.

## At the crossings

At the crossings outside CI (`make crossings`, extracted core), M1's margin was 42.9 mV and M3's 47.3 mV with ff at 1.08 V and 85 C with the bcs resistors, and M1's 49.5 mV with ss at -40 C with bcs, against the project's 50 mV. M4's margin at ff_hot, a locked corner, was 51.9 mV at the same time, so the window for M1's Vds at the fast and hot corners is only about 110 mV wide above both Vdsats and their margins. Vds1 rises by about 23 mV from 1.08 to 1.32 V there, because M2's drain follows vdd and its drain-induced barrier lowering lowers Vgs2, while the top diode of the cascode bias leg keeps its drain at casc. A copy of 1 um length in the always-on leg, tried once for a lower output conductance, left that 24 mV as it was and moved casc by 60 mV, so it was taken back. Every device stays saturated at the crossings, and the misses stand in signoff/pending.

Two more attempts were run outside CI on the same benches (`signoff sim benches/crossings.toml headroom`, extracted core, each in a copy of the project), with these results:

| Attempt | Change | M1 at ff_hot_low | M3 at ff_hot_low | M1 at ss_cold_bcs | M4 at ff_hot |
|---|---|---|---|---|---|
| design as built | | 42.9 mV | 47.3 mV | 49.5 mV | 51.9 mV |
| 2 | casc raised about 7 mV, the cascode bias legs' rppd from 7.8 to 8.1 um (fc legs 16 to 16.6 um) | 49.8 mV | 53.9 mV | 55.1 mV | 43.9 mV |
| 3 | as 2, with M4's fingers at 5 um rather than 6 um | 47.5 mV | 36.5 mV | 53.4 mV | 54.5 mV |

Attempt 2 moved the miss from the crossings onto M4 at ff_hot, a locked corner, and attempt 3 moved it back onto M3 at the crossing. M3 and M4 are stacked between the diode node and ground, so the sum of their margins is the diode node's voltage less both Vdsat, whatever casc and Vgs4 are. That sum is 99.2 mV between M3 at ff_hot_low and M4 at ff_hot (97.8 and 91.0 mV in the two attempts), against the 100 mV that two rows of 50 mV need. With this replica, the project's 50 mV at ff_hot_low and at ff_hot can't both hold, and M1's margin can only rise with casc at M4's cost. Neither change was kept. The design stays as built, whose figures are the best of the three, and signoff/pending keeps the row.

