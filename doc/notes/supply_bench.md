# Supply bench: time step, tolerances, bond wires and the sequencer's leakage

With reltol of 1e-3, or a maximum step above 0.2 ns, the gate-level sequencer stopped the supply bench with 'Timestep too small' at a clock edge, and a looser run read the power-down current 20% high. The bench keeps reltol 1e-4 with a 0.2 ns step, and vntol of 1e-6 with abstol of 1e-12, which cleared the same stop at ff and 85 C without moving idd_off by 0.1%.

With the stock flow's routed netlist, the bench stopped again on the inner node of the bench's clock buffer (sg13g2_buf_1) at tt and ff_hot at 85 C. A maximum step of 0.1 ns cleared it but doubled the run, so the clock enters through a sg13g2_buf_4, as it would from a clock tree, at the 0.2 ns step, and idd_off moved by under 0.2%.

The IP's vdd and vss each come through a bond wire of 1 nH and 0.2 Ohm. With the wires alone, the supply resonance fell inside the band and lifted the gain from the source to rfout by 11 dB, a clocked sequencer rang the rails by 130 mV peak to peak, and the run took about three times as long (.ac runs and short transients at tt). The bench therefore places 100 pF of decoupling between the IP's vdd and vss, as an estimate of the rest of the chip, and the in-band line depends on that value. A run costs about 7 CPU minutes.

The sequencer's leakage dominates the power-down current at ff_hot: 1.14 uA in all with the routed netlist, against the specification's 2 uA.
