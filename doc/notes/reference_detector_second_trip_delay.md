# Reference detector second trip delay

A second comparator built as a twin of the first (PMOS 1 um by 0.5 um against an NMOS of 0.15 um by 4 um, inverters of 0.3 um by 1 um) on a tap at 1/1.3 of the load took 10.4 ns from a 125 uA step to its output at ss_cold and 17.1 ns at ss with bcs resistors, against the 10 ns delay row. These figures come from a deck of the detector alone, fed through the bench's PMOS mirror into a copy of the cascode bias's reference diode, with a kit buffer on each output.

Cause: at the full reference the copy is in triode, so a step drives the tap only about 18% past its trip at ss_cold. The comparator then waits for the tail of the load's settling, about 100 kOhm against 15 to 20 fF at each tap, half of it the comparators' own gates, and its weak output node rises slowly while the tap creeps toward the trip.

Fix: both comparators are short (PMOS 1 um by 0.3 um, NMOS 0.15 um by 2 um), which halves their gate area on the load and raises their current. The first inverters are 0.15 um by 0.5 um, at the same W/L as before. A release switch in the second comparator's NMOS path opens once its output rises, so it regenerates. The load is also 12% longer (the note on the reference detector's second trip level), which leaves more overdrive at the highest trips. The bench reads 6.33 ns at ss_cold and 7.52 ns at ss with bcs resistors for the second output, and 3.2 to 4.2 ns for the first.
