Design review
=============

The plan was reviewed before any circuit existed, and again from a second reading of the plan and the specification. The whole circuit as first built was reviewed from its netlists, its operating points and the CI run's waveforms. The signed-off IP was then reviewed with one input of the wake and supply decks changed at a time, and the plan that followed was reviewed before it was built, which gave the last eight rows. Each row below is a failing case that the review showed, with the change made and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - M4's gate is casc, so the replica sinks no Iref until casc has risen. With a slow casc at ss_cold, Iref drives the gate node high and the excess decays through Rb, for a wake-up of 1.1 to 2.9 us.
     - high
     - During fc the cascode bias switches in four more copies of its whole leg and S2 shorts Rf, so casc leads. Iref enters the benches through a kit PMOS mirror.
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
     - Lg was set from the S-parameter bench, at 12.5 nH with the 80 fF pad and the extracted core.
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
     - For fc_cycles below the default, ready waits the 256 cycles used without fast charge. The wake bench prints ready_margin_us, from the envelope's last entry into the window to ready.
     - Row ready_honest at every corner, and late_reference_ready. pytest case of ready rising before the last entry.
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
   * - The reference current arrives 300 ns after en at ss_cold. The fast-charge count ran from en alone, so S1 tied the gate to a diode node with no current and released it near 0 V, to settle through Rb: a wake-up of 1.40 us, with ready at 0.418 us.
     - medium-high
     - A reference detector (lna_reference_detector) copies Iref at a tenth into an rppd load and asserts ref_ok near half of Iref, with hysteresis. The sequencer synchronises ref_ok and starts the count only once bias_en is up and ref_ok has held for one more edge. A reference that drops out clears fc and ready at once.
     - Bench wake_late with rows late_reference_wake and late_reference_ready at ss_cold and ff_hot, bench bias_reference, and the logic bench's reference cases.
   * - The sequencer's flip-flops kept toggling at 32 MHz after ready, so the supply current spiked at each edge and rfout carried lines at 2.432 and 2.464 GHz of about -111 and -119 dBm referred to the input.
     - low-medium
     - The flip-flops are clocked through the kit's latch-based clock gate sg13g2_lgcp_1, enabled by not ready, behind the and2 of clk and en.
     - Rows of the supply bench on the clock edges after ready and the in-band line, and the logic bench's count of gated edges after ready.
   * - With the reference on while bias_en is low, the pull-up on the PMOS mirror gate lost to the NMOS copy, and the supply drew about 400 uA in power-down at ss_cold.
     - low
     - A 20 um NMOS switch on bias_en cuts the copy's drain, and the detector's copy has a switch on en.
     - The supply bench's row with the reference on in power-down, and the headroom row on the copy.
   * - Ready within 0.2 us of en with fast charge sized from the gate's settling from fc's rise: the synchroniser, the detector and seven cycles need about 290 ns at the worst clock phase, and a bench at one phase can pass while the worst fails.
     - high
     - fc plus the settle wait is four cycles (fc_cycles 3, one settle cycle), ready at most 0.25 us after en, with en 1 ns before a clock edge so that ref_ok misses it. S1 was widened to 8 um so that three cycles settle the gate at ss_cold.
     - Rows ready_after and ready_honest at every corner, gate_at_ready and casc_at_ready from the 1 dB window, and make wake-counts by count and clock phase.
   * - A detector at about half of Iref starts fast charge on a partial reference. With a 1 us ramp at ss_cold the gate sits near the 53% level at ready, the gain 3 to 5 dB low.
     - medium-high
     - ref_ok must hold for an edge after its synchroniser before fc starts. The bias bench runs the reference as a step at en, a step 0.5 us late and ramps of 0.3 and 1 us with the sequencer co-simulated. The datasheet requires the reference to rise within 0.3 us, since no count can wait for the end of a 1 us ramp.
     - Bench bias_reference with rows on the errors at ready. The 1 us ramp's rows stay unmet in signoff/pending (the note on the reference's ramp).
   * - The in-band line read from a full supply transient at a 20 ps step adds about 700 CPU s a run and sits near the integration tolerance, and a third wake deck at five corners would pass CI's time.
     - medium
     - The line is computed from the supply current's harmonics after ready through the .ac transfer from the supply to rfout. The full transient is a make target. The late-reference deck runs at ss_cold and ff_hot only.
     - CI's wall time.
   * - A clock gate of en and not ready as a plain and2 fails the flow's gated-clock hold check by about 15 ns at both corners.
     - medium
     - The kit's sg13g2_lgcp_1 behind the and2 of clk and en, enabled by not ready.
     - Row flow_hold.
   * - A pull-up that wins on the mirror gate leaves the NMOS copy sinking 125 uA through it, and the bench's own reference mirror carries twice Iref with a copy error of 1 to 2.5 uA.
     - low-medium
     - The series switch in the copy's drain, and the row subtracts the current measured at the iref port.
     - The supply bench's row with the reference on in power-down.
