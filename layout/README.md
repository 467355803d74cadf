# layout

The core of simmer-wake is drawn by layout/lna_core.py, which writes build/layout/lna_core.gds (`make layout`) and, with `--png FILE`, the picture in doc/lna_core_layout.png (`make layout-png`). It places the kit's PCells one at a time and wires them with plain shapes. M1 is drawn as two halves of 20 fingers either side of the replica M3 in one row, and M2 likewise around M4 in the row above, so that M3 shares M1's centroid and M4 shares M2's. A two-finger dummy with every terminal on vss ends each row. Substrate ties run along both row ends and under the switches, and every port is labelled on metal. Device sizes are named values at the top of the script, so that a new sizing point needs one edit there beside the one in blocks/.

| Name | Device |
|---|---|
| MAIN_FINGER_WIDTH, MAIN_FINGERS | M1 and M2, an even count |
| INPUT_REPLICA_FINGER_WIDTH, INPUT_REPLICA_FINGERS | M3 |
| CASCODE_REPLICA_FINGER_WIDTH, CASCODE_REPLICA_FINGERS | M4, the same count as M3 |
| CHARGE_SWITCH_WIDTH, _FINGERS, FILTER_SWITCH_WIDTH | S1 (finger width and count), S2 |
| COUPLING_SIDE | Cc |
| BIAS_RESISTOR_WIDTH, _LENGTH, _SEGMENTS | Rb |
| CHARGE_RESISTOR_WIDTH, _LENGTH, _SEGMENTS | the series resistor of S1 |
 layout/rules.py measures two rules of IHP SG13G2 on a drawn layout, latch-up rule LU.b and the wide-line spacing rules, with its own code rather than the kit's DRC deck. It needs Python 3.11 and the klayout package (klayout.db).

`python3 layout/rules.py GDS [--cell TOP] [--netlist FILE]` reads the layout flat from the given cell, or from the only top cell when `--cell` is left out. With `--netlist`, it fails unless that netlist defines a subcircuit of the measured cell's name, which ties the figures to the extracted core in the sign-off run. It prints `lu_b_violations = N` and `wide_spacing_violations = N` and exits with status 0; each violation is named on stderr with its place in um. When a figure cannot be made, because the file is missing or unreadable, the top cell is absent or not unique, no Activ is drawn, or none of Metal1 to Metal5 and TopMetal2 is drawn, the script prints the reason on stderr after `rules:`, prints no figure at all and exits with status 1.

LU.b counts the N+ regions outside NWell of which any part lies farther than 20 um from every substrate tie. N+ is Activ without pSD and without nSD:block, and P+ is Activ under pSD, both outside NWell and PWell:block, as ihp-sg13g2.drc derives nactiv, pactiv and pwell. A tie is a merged P+ region that overlaps a contact. The reach of the ties is their Minkowski sum with a 256-sided polygon inscribed in a 20 um circle, so the distance is Euclidean to within 1.5 nm, and every merged N+ region that is not wholly inside the reach counts once.

Wide-line spacing follows M1.e and M1.f (beol/5_16_metal1.drc), Mn.e and Mn.f (beol/5_17_metaln.drc) and TM2.bR (beol/5_25_topmetal2.drc), with the values of sg13g2_tech_default.json: 0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, both over a parallel run above 1 um; 0.6 um on Metal1 to Metal5 where width and run both pass 10 um; and 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um, with TopMetal2 under IND left out of the wide lines as the deck does. The wide parts are selected as in the deck, by sizing down and up by half the width, so a line of exactly the width is not wide. Every facing gap below the space with a parallel run above the limit is found by a shielded space check of the metal in projection metrics, and it counts when one of its sides runs along a wide part for more than the run. A gap that breaks two rules of the same layer counts once.

| Layer | GDS | Read for |
|---|---|---|
| Activ | 1/0 | N+ and P+ active |
| GatPoly | 5/0 | not read; the gate does not split N+ in the kit's derivation |
| Cont | 6/0 | contacts of the substrate ties |
| nSD:block | 7/21 | removed from N+ |
| Metal1 | 8/0 | M1.e, M1.f |
| Metal2 | 10/0 | M2.e, M2.f |
| pSD | 14/0 | P+, removed from N+ |
| IND | 27/0 | removed from the wide TopMetal2 lines |
| Metal3 | 30/0 | M3.e, M3.f |
| NWell | 31/0 | N+ and ties only outside it |
| PWell:block | 46/21 | N+ and ties only outside it |
| Metal4 | 50/0 | M4.e, M4.f |
| Metal5 | 67/0 | M5.e, M5.f |
| TopMetal1 | 126/0 | not read; the deck has no wide-line rule for it |
| TopMetal2 | 134/0 | TM2.bR |

The numbers are those of libs.tech/klayout/tech/sg13g2.lyp in the kit, the same as drc/rule_decks/layers_def.drc.

The script measures more strictly than the kit's deck in three places. The deck flags only N+ regions with no part within reach of a tie (`not_interacting`), while the rule text, "any portion of N+Activ", is followed here; the deck also sizes the ties in 0.5 um octagon steps, which reach up to 8 % farther in some directions, and it needs no contact on a tie. For the wide-line rules the deck's `metal.sep(wide)` misses a gap between two wide lines, because with shielding each wide line's own edges hide it, and it measures through a line that lies between; here both wide-to-wide gaps count and lines in between shield.

The script checks nothing else: no other latch-up rule, no plain width or space, no 45-degree rules, and no TopMetal1 or filler layers. It reads the layout flat, ignores text, and its run is the parallel overlap of two straight edges, so a run that turns a corner is measured edge by edge.
