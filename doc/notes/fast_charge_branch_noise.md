# Noise of the fast-charge branch

With xrcharge between the gate and S1, the extracted core read NF 2.367 dB at tt and 2.762 dB at ff_hot, against 1.984 dB at tt with the branch cut from the gate (two .noise runs on the extracted netlist of commit 0314e68, one edited by hand). The branch cost 0.38 dB, about ten times what its devices should.

Cause: the charge node hung on the gate through only 5 kOhm, and it carried S1's 8 um of junctions, its dummies and their wiring, part of it to the diode net. The resistor's thermal noise reached the gate through that capacitance, and the capacitance loaded the gate. Off junctions make no noise of their own, so a per-device noise share would not have shown the cost.

Fix: S1 sits on the gate and xrcharge on its diode side (blocks/lna_fastcharge.sp), so the gate sees S1's off junctions alone. S1 is 4 um in two fingers with the gate on their shared inner diffusion. At 2 um the bias bench (extracted core) read the gate 8.4 mV short at ready at ss_cold and 7.0 mV at ss_hot, with the gate within 2 mV only 532 ns after en. At 4 um it reads 2.1 mV at ss_cold, within 2 mV after 153 ns (CI run of commit a91903c). The layout gives the gate its own track between fc and fc_b, which start past the end of the diode line, so no wire of the gate runs beside diode.

S1 has no dummies. With a device whose source and drain were both on the gate, Magic's extraction gave that device 30 um² of source area and 79 um of perimeter, about Rb's first segment, as a junction on the gate. Dummies drawn that way would also have made the release at tt worse, not better (the note Release of fast charge at tt, which covers the release's timing). The gate at ready moves by at most 0.03 mV at tt and ff_cold from the design with 8 um switches and dummies (bias bench, CI runs of commits a91903c and 0314e68, extracted core).

The project row fast_charge_branch_noise takes the branch's cost as it was found. The bench branch_noise runs .noise on the extracted core as drawn, and on the same netlist with every element removed that touches the charge node (found by the net name that the layout's label gives) or the resistor chain behind it, with the gate's wiring capacitance to fc and fc_b. The bench fails if the net is missing. It reads 0.033 to 0.043 dB over the corners, against 0.09 dB, and NF as drawn 2.022 dB at tt and 2.368 dB at ss_hot, the worst corner (CI run of commit a91903c, extracted core).
