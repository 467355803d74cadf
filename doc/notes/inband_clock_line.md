# In-band clock line after ready

The chip gates the 32 MHz clock at its source with the sequencer's clock_request, so the IP's clk pin is quiet after ready. In the supply bench (`signoff sim signoff/simmer_wake.toml supply --corner tt`, extracted core, routed sequencer, the chip's gate of benches/chip_clock.inc, the transient on stiff rails and the transfers behind bond wires of 1 nH and 0.2 Ohm with 100 pF of chip decoupling) the largest in-band line after ready reads -230.6 dBm at tt referred to the input, against the project's -130 dBm. That figure lies below the method's resolution of -201.8 dBm, the line that harmonics of the sequencer's pin currents as large as the simulator's current tolerance would make, so the run shows the line to be below about -202 dBm.

A chip that keeps its clock running after ready pays -109.1 dBm at 2.464 GHz (inband_line_running_dbm, the same run with the chip's gate held open again after the settled window). The clock then charges the input of the and2 ahead of the sequencer's own clock gate, and that charge returns through the IP's vdd and vss bond wires alike (the design review read -110.3 dBm for the charge returned through vss and -109.9 dBm through vdd), since either rail couples to rfout (vdd through Ld). A separate ground return for the clock pin would not remove it, which is why the clock is stopped ahead of the IP.

The sequencer's flip-flops stop after ready either way, behind its internal sg13g2_lgcp_1 (clock_edges_after_ready is 0), and the IP's clk pin sees no pulse after clock_request falls (clock_pulses_after_request is 0).
