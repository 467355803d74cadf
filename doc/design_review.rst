Design review
=============

The plan was reviewed before any circuit existed, and again from a second reading of the plan and the specification. The whole circuit as first built was reviewed from its netlists, its operating points and the CI run's waveforms. The signed-off IP was then reviewed with one input of the wake and supply decks changed at a time, and the plan that followed was reviewed before it was built. The landing of the reference detector was reviewed from a clean-clone CI run, its extracted netlists and reruns of its decks with one input changed at a time, and the plan that closes the chip's terms was reviewed before it was built, which gave the ten rows before the last. The last row comes from a case of the sequencer's reset test in Icarus. Each row below is a failing case that the review showed, with the change made and the run or test that now covers it.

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
     - A reference detector (lna_reference_detector) copies Iref at a tenth into an rppd load and asserts ref_ok at 39 to 51% of Iref over the corners, with hysteresis, and ref_high at 1.27 to 1.33 times that current. The sequencer synchronises both and counts fast charge out only once the reference is qualified. A reference that drops out releases released and clears ready at once, so fc ties the gate again.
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
     - fc rises with en, and fc_cycles (2) and one settle cycle follow the qualification, so ready comes at most 0.25 us after en with en placed so that the later trip just misses a clock edge. S1 is 8 um.
     - Rows ready_after and ready_honest at every corner, gate_at_ready and casc_at_ready from the 1 dB window, and make wake-counts by count and clock phase.
   * - A detector at about half of Iref starts fast charge on a partial reference. With a 1 us ramp at ss_cold the gate sits near the 53% level at ready, the gain 3 to 5 dB low.
     - medium-high
     - The sequencer waits for the second trip and, on a ramp, for RAMP_MULTIPLE cycles for each cycle between the trips. The bias_reference bench runs the reference late, rising at the datasheet's limits in both shapes, over 1 us and at 80% with the sequencer co-simulated.
     - Bench bias_reference with rows on the errors at ready at every corner.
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
   * - The fast-charge branch costs 0.38 dB of NF at tt on the extracted core (2.367 dB as drawn, 1.984 dB with the branch cut from the gate, 2.104 dB with the 5 kOhm on S1's diode side), because the charge node hangs S1's junctions, its dummies and their wiring on the gate. The worst corner reads 2.76 dB at ff_hot.
     - medium
     - S1 sits on the gate with xrcharge on its diode side, S1 is 4 um with the gate on its inner diffusion, and the gate's track starts past the end of the diode line. The note on the fast-charge branch's noise has the figures.
     - Row fast_charge_branch_noise at every corner (bench branch_noise, extracted core).
   * - A 0.3 us linear reference ramp at the sf_hot crossing, with ref_ok just ahead of a clock edge, reads casc -21.35 mV at ready against 20 mV. The datasheet's 0.3 us limit was never taken at the worst phase and the lowest-trip crossing.
     - medium
     - The datasheet's rise limits, linear and first-order, come from sweeps at sf_hot and ff_hot with en placed so that the later trip just catches an edge (make reference-limits): 0.15 us and a 40 ns time constant. The band of rises that reads as a step is stated with them.
     - Rows gate_at_ready_linear, casc_at_ready_linear, gate_at_ready_first_order and casc_at_ready_first_order at every corner; the note on the reference rising after en.
   * - The 1 us ramp's rows stood as out of reach on three attempts that changed S1 and its resistor, while the cause was what ready waits for.
     - medium
     - A second comparator on a tap of the detector's load (ref_high, 1.27 to 1.33 times the first trip), and a wait of RAMP_MULTIPLE cycles for each cycle between the two synchronised trips.
     - Rows gate_at_ready_long_ramp and casc_at_ready_long_ramp, met at every corner.
   * - After ready the clock still reaches the IP's clk pin, and its charge through either bond wire gives -110.3 dBm (vss) and -109.9 dBm (vdd) in band, so a separate ground return does not remove the line.
     - medium
     - The sequencer's output clock_request (en, rst_n and not ready) lets the chip gate the clock at its source. The benches model the chip's side as a kit latch clock gate on the bench's supply (benches/chip_clock.inc).
     - Rows inband_line at tt and clock_pulses_after_request in the supply bench; the line with the clock left running is printed for the datasheet.
   * - Fast charge waited for both synchronisers and a hold edge, so the wake-up grew to 0.119 to 0.146 us. The README's figures came from another run than the one it named, and CI took 2092 s.
     - medium
     - bias_en and fc follow en at once (fc ends when released is set on the clock), and the hold gives way to the second trip. The README's table and the datasheet come from one CI run. CI runs the core's sign-off beside the whole one.
     - Rows wake_worst_phase at every corner and late_reference_wake at ss_cold and ff_hot, both at 0.1 us; CI's wall time in the README.
   * - A wait sized for a linear ramp leaves a first-order reference at 82 to 84% when qualified at ff_hot, and casc -32 to -51 mV at ready.
     - high
     - RAMP_MULTIPLE is 16, from a first-order rise at the sf_hot crossing (trips at 34 and 43%) to 94% of its value, where casc is within 20 mV.
     - Rows on the first-order rise at every corner; make reference-limits.
   * - A second trip sets a minimum reference: at 83% of nominal at ss_cold, a reference 20% low never qualifies, fast charge and clock_request stay on and ready never rises. The second trip was also past the 10 ns delay row.
     - high
     - The detector's load is 12% longer, so the second trip is at most 66.2% over the corners and 78.8% at ss_cold_bcs. A timeout of RAMP_TIMEOUT_CYCLES qualifies with the longest wait. The second comparator regenerates, for 5 to 7.5 ns.
     - Rows reference_detector_high_trip, reference_detector_trip_ratio and reference_detector_delay (the later trip) at every corner; gate_at_ready_low_reference, casc_at_ready_low_reference and ready_low_reference with the reference at 80%; the logic bench's timeout cases.
   * - The chip gets no time between clock_request and its first clock edge: a chip that takes a cycle to open its gate moves ready past 0.25 us, and a bench gate on a free-running clock cannot show it.
     - medium
     - The datasheet allows the chip one cycle (a latch gate on the running clock). The wake bench places en from a short run so that the later trip just misses an edge that the chip's gate passes, which makes ready latest for any chip latency up to one cycle, and a cycle is freed from the count.
     - Row ready_after at every corner.
   * - A per-device noise share of the fast-charge network would read about 0%, since off junctions make no thermal noise, while the branch costs NF by loading the gate.
     - medium
     - The row is the difference of two .noise runs, the extracted netlist as drawn and with the branch removed by net name.
     - Row fast_charge_branch_noise; pytest cases of the cut by net name, which fails where the net is missing.
   * - A chip-side gate closed by clock_request in power-down would take the power-down row under another condition than the specification's clock running.
     - low
     - The bench holds the chip's gate open in the power-down windows.
     - Row idd_off at every corner at 85 C.
   * - With ref_ok low from time zero, the RTL's clear had its only edge then, so ready, fc and clock_request read unknown.
     - low
     - The clears are always_comb.
     - Row logic_reset, with inputs low from time zero.
