# In-band clock line after ready

With the flip-flops' clock stopped after ready by sg13g2_lgcp_1, the supply bench (`signoff sim signoff/simmer_wake.toml supply --corner tt`, extracted core, routed sequencer, bond wires of 1 nH and 0.2 Ohm with 100 pF of chip decoupling) still reads a clock line of -109.6 dBm at 2.464 GHz referred to the input, against the project's -130 dBm. The full transient at a 20 ps step (`make supply-line`) reads the same line at rfout within 0.2 dB.

Cause: the 32 MHz clock still reaches the and2 ahead of the clock gate. The charge of its input returns through the IP's vss bond wire, which alone gives -109.9 dBm at 2.464 GHz. The sequencer's own supply current after ready gives about -126 dBm.

Fix: none yet, and the row stands unmet in signoff/pending. The candidates are stopping the clock ahead of the IP and a separate ground return for the clock input.
