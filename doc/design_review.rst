Design review
=============

The plan was reviewed before any circuit existed, and again from a second reading of the plan and the specification. The whole circuit as first built was reviewed from its netlists, its operating points and the CI run's waveforms, which gave the last five rows. Each row below is a failing case that the review showed, with the change made and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - M4's gate is casc, so the replica sinks no Iref until casc has risen. With a slow casc at ss_cold, Iref drives the gate node high and the excess decays through Rb, for a wake-up of 1.1 to 2.9 us.
     - high
     - During fc the cascode bias switches in four more copies of its whole leg and S2 shorts Rf, so casc leads. fc_cycles defaults to 8. Iref enters the benches through a kit PMOS mirror.
     - Rows wake at every corner. The wake bench prints gate_error_mv and casc_error_mv at the fall of fc, at every corner in the README.
   * - With the clock running in power-down, two synchroniser flip-flops and a clock gate draw about 1.7 uA at ff, 85 C, 1.32 V, and a d_cosim sequencer draws none, so the supply bench would pass falsely.
     - high
     - Every flip-flop is clocked through an sg13g2_and2_1 of clk and the raw en. The supply bench runs the sequencer as the stock flow's routed netlist on the kit's cell SPICE.
     - Row idd_off at every corner at 85 C.
   * - A held-high reference run that is compared period by period shares the measured run's slow tail, so a 2.9 us wake-up can read 0.94 us.
     - high
     - The reference is one number, the held-high run's mean envelope over its last 50 periods, with its drift under 0.1 dB over its last 0.5 us. The measured run lasts 1.6 us past en and must sit in the window over its last 100 ns.
     - pytest cases of a slow tail common to both runs and of an envelope that leaves the window at the end.
   * - fc_cycles = 15 plus four settle cycles wraps a 4-bit counter and raises ready inside fc. fc_cycles = 0 raises ready at 0.22 us, long before the gate has settled through Rb.
     - medium
     - Separate fast-charge and settle counters. With fc_cycles = 0, ready waits 256 cycles.
     - Row logic_bench: the sequencer's self-checking bench, with fc_cycles of 0, 1, 7, 8 and 15, en falling during fc and during settle, and the planted fault fast_charge_count_short.
   * - Cc of 2 pF in series with Cgs + Cex leaves 0.33 pF, so Lg must be near 12.5 nH, not 10 nH, or S11 misses -8 dB at 2.400 GHz.
     - low
     - Lg was set from the S-parameter bench. The schematic's resonance needed 11.2 nH with the 80 fF pad and the estimated wire loads.
     - Rows s11 and nf at every corner.
   * - The CPU total left out the fault that must move a model figure, which reruns a long bench at five corners.
     - medium
     - Budget restated at about 110 CPU minutes. The circuit fault that moves the model targets the envelope bench, whose block runs take about half a CPU minute a corner, and the other circuit fault targets the S-parameter bench.
     - CI's wall time, recorded in the README.
   * - NF, S11, k and delta are held to their limits only on the schematic, while the specification sets them on the extracted core. Layout capacitance at the gate can move S11 from -12 dB to about -7.4 dB while the core's S21 row still passes.
     - high
     - The core configuration must print nf_db, s11_max_db, k_min and delta_max from the extracted netlist at every corner, with the specification's limits.
     - Every row of signoff/simmer_wake.toml reads the extracted core, and signoff/lna_core.toml holds the row core_s21 on it.
   * - ready rises four cycles after fc for any nonzero fc_cycles. With fc_cycles = 1 the gate still settles through Rb for up to 0.8 us after ready.
     - medium
     - For fc_cycles below the default of 8, ready waits the 256 cycles used without fast charge. The wake bench gives no figure unless ready rises after the envelope's last entry into the window.
     - Row wake (the bench refuses a run where ready is early). pytest case of ready rising before the last entry.
   * - gain_db into the mixer load has about 26 dB of slack, so a circuit that settles with M1 at a twentieth of its current still passes both whole-circuit rows.
     - medium
     - The wake bench gives no gain_db unless it lies within 1 dB of the small-signal gain of the same circuit, biased as in the S-parameter bench, from its own .ac run.
     - Rows function and function_typical.
   * - While fc is high, S1 ties the RF gate to the diode node, whose impedance is about 1/gm of the replica, so the envelope sat 0.4 dB low at tt and 1.2 dB low at ff_hot. The fall of fc then knocked it out of the 1 dB window, and the wake-up at tt and ff_hot was the release time, 0.29 us.
     - medium
     - S1 reaches the gate through 5 kOhm of rppd (xrcharge), so the RF stays off the diode node while the RC stays far inside fc. Half-width dummies driven in antiphase take up S1's channel charge at release.
     - Row wake at every corner on the extracted core, with the figures per corner in the README.
   * - Wake-up inrush: with fc high and casc still rising, the diode node and the gate overshoot, and the supply averages about 1.5 times its settled current for some 50 ns at ss_cold.
     - low
     - The supply bench prints peak_supply_ma, the greatest supply current averaged over one clock period from en to the settled window, at every corner. It is a figure for the supply, with no limit.
     - Bench supply at every corner.
   * - At ss_cold M1 ran with Vds 0.160 V against a Vdsat of 0.187 V, because casc was a diode Vgs plus a triode drop that shrinks in the cold.
     - medium-high
     - The bottom of each cascode bias leg is a rppd resistor, whose drop hardly moves with process or temperature, below a diode at M2's current density. M1 and M2 run at 2.7 mA in 40 fingers, for a lower Vgs2 and Vdsat. M4 is 1.5 times wider a finger than M3, to offset M2's drain-induced drop in Vgs.
     - Bench headroom, with rows of at least 50 mV on M1, M2, M3, M4 and both PMOS copies at every corner. The swarm's cost holds the same margins at tt and ss_cold.
   * - The PMOS copies feeding the cascode bias legs (8 um by 1 um behind a switch) were in triode at 1.08 V and 85 C at every process.
     - high
     - The PMOS mirror runs near weak inversion at W/L of 640 (L of 0.5 um), for a Vdsat of 0.10 to 0.14 V. The always-on leg has no series switch.
     - Rows headroom_copy and headroom_feed at every corner.
   * - Fast charge off, the usual design on the same transistors, woke in 0.375 us at tt against 0.294 us with it on, a gain of only 1.3 times.
     - medium
     - The repair of the first row above. Fast charge on and off are run side by side outside CI by make wake-compare.
     - doc/crossings.md, from make wake-compare.

