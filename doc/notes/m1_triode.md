# M1 in triode with the first cascode bias

The first cut of lna_cascbias had its triode bottom devices at 1 um by 0.52 um. casc sat at 0.71 V at typical, so M2's source (the node between M1 and M2) was at 0.10 V and M1 ran in triode. The gate rose to 0.68 V to carry the current, and S21 was 9.8 dB with S11 at -7 dB.

Cause: a bottom device with W/L near 2 drops only about 0.1 V at 20 uA. M1 needs about 0.25 V.

Fix: the bottom of each leg is an rppd resistor below a diode at M2's current density, whose drop hardly moves with process or temperature (the note on the cascode bias headroom at 1.08 V). The headroom bench holds M1's Vds over its Vdsat to at least 50 mV at every corner.
