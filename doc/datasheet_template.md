# simmer-wake

simmer-wake is a 2.4 GHz low-noise amplifier in IHP SG13G2 for the duty-cycled IEEE 802.15.4 receiver of a wireless sensor chip. It wakes from power-down to within 1 dB of its settled gain in well under 1 us, so a receiver that listens for a few microseconds in every interval spends little of its energy waiting for the amplifier.

The amplifier is an inductively degenerated cascode of 1.2 V (sg13_lv) devices. Its input gate is biased from a replica of the input device through a 130 kOhm rppd resistor behind the 2 pF coupling capacitor, so the resistor adds almost no noise. Through the resistor alone the gate would take close to a microsecond to settle, as the results with fast charge off show. From en until a counted number of 32 MHz clock cycles after the reference is qualified, a fast-charge switch (S1) ties the input gate to the replica's diode node, with 5 kOhm on its diode side, a second one shorts the cascode bias filter, and four more copies of the cascode bias leg run at half its scale, so both nodes follow the reference as it arrives. Both switches then open, and the settled nodes draw no current through the resistor or the filter.

The reference current need not arrive with enable, and may still be rising. A reference detector copies Iref into a tapped rppd load and trips twice, at ref_ok near half of Iref and at ref_high at about 1.3 times that current. The sequencer wake_seq raises bias_en and fc with en, without the clock, qualifies the reference from the time between the two trips, counts fast charge out and raises ready. Its output clock_request asks the chip for the clock from en until ready, so the chip can stop the clock at its source while the receiver listens.

```
 50 ohm ─ Lg ─ pad ─ rfin ─ Cc ─ gate ─ M1 ─ src ─ Ls ─ vss
                                  │      │
                   diode ── Rb ───┤      M2 (gate: casc) ─ rfout ─┬─ Ld ∥ Rload ─ vdd
        diode ── 5 kOhm ── S1 ────┘                                └─ 150 fF mixer
 iref ─ NMOS diode ─ copy ─ cut ─ PMOS mirror ─┬─ M3, M4 replica ─ diode
                                               └─ cascode bias leg (five legs during fc) ─ Rf ─ casc ─ Cbyp
                                                                                S2 shorts Rf during fc
 iref ─ reference detector (1/10 copy into tapped rppd, powered by en) ─ kit buffers ─ ref_ok, ref_high
 clk, en, rst_n, ref_ok, ref_high, fc_cycles[3:0] ─ wake_seq ─ bias_en, fc ─ kit buffers ─ switches; ready, clock_request
```

## Blocks

| Block | Contents | View in the results |
|---|---|---|
| lna_core | M1 and M2 (160 um at 0.13 um, 40 fingers), the replica mirror M3 and M4 at the centre of M1's and M2's finger arrays, Cc, Rb, the fast-charge switches S1 (a transmission gate of 4 um devices on the gate, with xrcharge on its diode side) and S2 | drawn, extracted by Magic with capacitance only |
| lna_cascbias | Iref input and its copy, cut by bias_en in power-down, PMOS mirror, cascode bias leg and the four legs that fc switches in, Rf 20 kOhm, Cbyp 2.4 pF | schematic |
| lna_pdswitch | pull-downs on gate, diode and casc, pull-up of the PMOS mirror gate | schematic |
| lna_reference_detector | a 1/10 copy of Iref, cut by en, into an rppd load with a tap, a PMOS comparator on the load's drop for ref_ok and a second on the tap for ref_high, hysteresis by shorting part of the load once ref_ok is high | schematic |
| simmer_wake | the four above, kit buffers and inverters to the switch gates and from the detector, Rload of 750 Ohm rppd across Ld | schematic around the extracted core |
| wake_seq | the sequencer, SystemVerilog through the kit's standard cells and stock OpenROAD flow | RTL, gate netlist and routed layout |

Lg, Ls and Ld are not part of the IP. The results use lumped coils of 12.5 nH, 0.34 nH and 15.3 nH with a Q of 10 at 2.44 GHz.

## Ports

| Port | Block | Direction | Description |
|---|---|---|---|
| rfin | simmer_wake | in | RF input, after Lg and the pad |
| src | simmer_wake | inout | M1 source, to Ls |
| rfout | simmer_wake | out | cascode drain, to Ld and the mixer |
| iref | simmer_wake | in | 125 uA reference current, on or off in power-down |
| en_logic | simmer_wake | in | the raw en, which powers the reference detector through a kit buffer |
| bias_en_logic, fc_logic | simmer_wake | in | bias_en and fc from wake_seq, buffered inside simmer_wake |
| ref_ok | simmer_wake | out | the detector's first trip through a kit buffer, high while Iref is present and en is high |
| ref_high | simmer_wake | out | the detector's second trip through a kit buffer, high from the second trip until ref_ok falls |
| en | wake_seq | in | enable, asynchronous, low for power-down |
| rst_n | wake_seq | in | reset, asynchronous, active low |
| ref_ok, ref_high | wake_seq | in | from simmer_wake's ref_ok and ref_high, asynchronous |
| clk | wake_seq | in | 32 MHz clock, which the chip may stop while clock_request is low |
| fc_cycles[3:0] | wake_seq | in | fast-charge count in clock cycles, 0 for fast charge off; must change only while en is low |
| bias_en, fc | wake_seq | out | to bias_en_logic and fc_logic, without the clock |
| ready | wake_seq | out | high once the output envelope has settled |
| clock_request | wake_seq | out | high from en until ready, and again whenever ready is cleared while en stays high; the chip runs clk while it is high |
| vdd, vss | both | supply | 1.08 to 1.32 V, shared by the amplifier and the sequencer |

## Operating conditions

| Quantity | Value |
|---|---|
| Band | 2.400 to 2.4835 GHz |
| Source | 50 Ohm, through Lg |
| Input level | results are taken at -40 dBm (wake-up) and at the IIP3 bench's tones; the largest input at which every device stays within its voltage rating is not characterised |
| Load | the mixer, modelled as 150 fF on rfout, with a 50 Ohm port in parallel for S-parameters and the IIP3 figure |
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Clock | 32 MHz; the chip may stop it while clock_request is low, and its first full pulse at clk follows clock_request's rise by at most L: one cycle and the delay of the chip's gate and clock path, 31.93 ns for a latch gate like the benches' at ss_cold (schematic, `signoff sim benches/supply_line.toml chip_clock_latency`, 31.56 to 31.93 ns over the corners); ready's figures below are taken through that gate |
| Reference current | 125 uA, arriving at or after en, rising from zero to its full value linearly within {{linear_limit}} or as a first order of time constant at most {{first_order_limit}}, or as one of the slower rises that hold again under Sequencer |
| fc_cycles | {{default_fc_cycles}} in every result below unless a table says otherwise |

The reference current may arrive at any time after en. bias_en and fc rise with en alone, so the gate follows the diode node as the reference arrives, while the count waits for the reference to be qualified. ready and the wake-up then count from the reference's arrival, so the wake-up is counted from en or from the reference's arrival, whichever is later. A reference whose rise lies in the band that misses under Sequencer is qualified as a step before it has risen far enough, and the gate and casc are still off at ready. A reference that is on in power-down costs only its own current, since both of its copies are cut. The power-down current is taken with the clock running, since the chip may ignore clock_request.

The results are given at five corners of process, supply and temperature:

{{corners_table}}

## Results

Every figure below names the run that made it, with its commit and what its benches simulate. The runs are these:

{{runs_table}}

The sources are named as follows.

| Source | Meaning |
|---|---|
| lna_core extracted | a transistor-level simulation in ngspice in which lna_core is the netlist that Magic extracted from the drawn layout, with capacitance only, and every other cell is its schematic: lna_cascbias, lna_pdswitch, lna_reference_detector, the kit's buffers and inverters and the sequencer's standard cells |
| extracted layout | a transistor-level simulation in which every cell of the bench is extracted from its drawn layout |
| schematic | a transistor-level simulation with every cell as its schematic |
| drawn layout | a measure of the drawn shapes themselves |
| model | the baseband envelope model, fitted to block simulations of the same run at the same corner, or its sequencer timing alone |
| RTL and gate netlist | the sequencer's RTL and its synthesised netlist, simulated in Icarus |
| routed layout | the sequencer after the stock OpenROAD flow |

The rows' worst figures, where they were taken, their least and greatest figures and their status are the sign-off's own, as its spec/table.md gives them. That table writes "met on the schematic", and the netlist column of spec/values.csv writes "schematic", for every row whose bench simulates any cell from its schematic. In signoff/simmer_wake.toml, a configuration of kind models, only lna_core is given a layout, so every simulated row of that run is marked schematic although lna_core is extracted in each of its benches. The status below leaves out "on the schematic", and the source column gives what each bench simulated. Benches that no process corner bears on (the sequencer's testbench, its flow and the layout rule script) are filed under tt by the sign-off and give "no corner" here.

The specification's rows, each held at every corner unless it names fewer:

{{specification_table}}

IIP3 is taken with the 50 Ohm port on rfout beside the mixer load, and is lower into the mixer alone. S-parameters, k and |delta| are taken with vdd and vss stiff at the IP's pins. Behind bond wires like the supply bench's (1 nH on each rail, 100 pF across the rails) k falls below 1 and |delta| rises above 1 out of band, so the stability rows hold only with the IP's rails held stiff.

The project's own rows, design margins held beside the specification:

{{project_table}}

The headroom rows, each a device's Vds over its Vdsat:

{{headroom_table}}

The headroom rows hold at the five corners, but the project's margins miss at two crossings of the ranges outside CI (crossing_headroom below). The items that stand open in signoff/pending, with the reasons that it gives:

{{pending_table}}

The noise figure comes from .noise with the bias settled and fc low. The clock is stopped after ready, and ngspice has no periodic noise analysis, so the clock's effect on the noise is not simulated.

S1 sits on the gate with its 5 kOhm on the diode side, so once fc is low the gate sees only S1's off junctions. The cost of the fast-charge branch is NF as drawn less NF with the branch removed from the same extracted netlist (S1, xrcharge, every capacitance of the charge node and the gate's coupling to fc and fc_b), the project row fast_charge_branch_noise:

{{branch_table}}

From the branch_noise bench of {{whole_run}}.

![S21 and S11 from 1 to 4 GHz at the corners](sparameters.png)

S21 and S11 from 1 to 4 GHz at the corners, from the sparam bench of {{whole_run}}. The band is shaded.

![Noise figure from 1 to 4 GHz at the corners](noise_figure.png)

Noise figure from 1 to 4 GHz at the corners, from the noise bench of {{whole_run}}.

## Area

{{area_table}}

![The drawn core lna_core](lna_core_layout.png)

The drawn core lna_core, whose area is given above.

## Wake-up

A -40 dBm tone at 2.44 GHz enters through 50 Ohm, and en rises with the reference. en is placed at each corner so that the detector's later trip just misses a clock edge at clk, which gives the latest ready. {{wake_phase}} The wake-up time runs from en crossing vdd/2 to the last entry of the output envelope into 1 dB of its settled value in a copy of the circuit whose en is held high. The envelope is the amplitude of rfout in each period of the tone. With fast charge off (fc_cycles of 0), the input gate charges through Rb alone, as in the usual design.

{{wake_table}}

The columns with fast charge on run with fc_cycles of {{default_fc_cycles}}, and those with it off with fc_cycles of 0. The wake bench of {{whole_run}} runs at every corner, and the wake and wake_off benches of {{compare_run}} at tt and ss_cold only. The model's columns come from the envelope bench of the sign-off run at each corner.

![Output envelope after en with fast charge on and off](wake_envelope.png)

Output envelope after en with fast charge on (fc_cycles of {{default_fc_cycles}}) and off (0), from the wake and wake_off benches of {{compare_run}}.

## Sequencer

bias_en is en and rst_n, and fc is en and rst_n while fc_cycles is not 0 and released is low, so both rise and fall with en without the clock. clock_request is en and rst_n while ready is low. Every flip-flop of wake_seq is clocked through the kit's and2 of clk and en and then the kit's latch-based clock gate (sg13g2_lgcp_1), which is enabled by not ready, so no flip-flop is clocked in power-down or after ready. en, ref_ok and ref_high each pass a two-stage synchroniser on that gated clock, and ref_ok low clears the reference's synchronisers, its qualification, released and ready at once: clock_request rises again, fc too unless fc_cycles is 0, and bias_en stays high.

The reference is qualified from the gap between the two synchronised trips. A gap of at most one cycle is a step, and the edge that sets the later synchroniser qualifies it. A longer gap is a ramp, which waits RAMP_MULTIPLE ({{ramp_multiple}}) cycles for each cycle of the gap after the second trip. Without ref_high for RAMP_TIMEOUT_CYCLES ({{ramp_timeout_cycles}}) cycles, the reference is qualified after the longest wait, RAMP_MULTIPLE times RAMP_TIMEOUT_CYCLES cycles. released is set on the fc_cycles-th gated edge after qualification, and ready SETTLE_CYCLES ({{settle_cycles}}) edges later. A fast charge shorter than FAST_CHARGE_MINIMUM ({{fast_charge_minimum}}) cycles leaves the gate to settle through Rb, so with fc_cycles below it, 0 included, ready waits RESISTOR_WAIT_CYCLES ({{resistor_wait_cycles}}) cycles after qualification. The chip's clock reaches clk at most L after clock_request rises; E1 below is the first gated edge, and a reference that trips before E1 is qualified as a step on E2. en and the reference are asynchronous to the clock, so each time after them spans a clock cycle.

{{modes_table}}

Computed by doc/datasheet.py with the envelope model's own sequencer timing (model), from the counts of rtl/wake_seq.sv above and a clock of 32 MHz, for a reference that arrives as a step, over {{phase_steps}} phases of en across one clock period, with the reference at en and {{late_reference}} after it. The edges count from E1 for a reference there at E1, and the model takes E1 as the first rising clock edge {{request_delay}} or more after en. The detector trips as the reference arrives, and its delay adds at most its own length to the upper end. That delay is {{detector_delays}} to the later trip over the corners, in the reference_detector bench of {{whole_run}}.

A rise short enough is near its value at ready even when it is taken as a step, and a rise long enough spreads the two trips over a gap that sets a wait. Between the two lies a band that misses, since the gap is read in whole cycles and the second trip comes at only about 1.3 times the first:

{{limits_table}}

From the bias_reference bench over rises from en, in {{limits_runs}}, at sf_hot and ff_hot, with en placed so that the later trip just catches a clock edge. A rise holds where the gate and casc at ready, against the settled values of the run with the reference at en, lie within the bounds of the project's rows on the cases at the limits, at both corners. Each cell gives its rises and, among them, the figure nearest its bound for the span of the bounds.

In the transistor runs the reference arrives at en, and en is placed at each corner so that the later detector trip lands just after a clock edge at clk and misses it, the latest phase:

{{ready_table}}

From the wake bench of {{whole_run}}, with fc_cycles of {{default_fc_cycles}} and the reference at en. The gate and casc errors are taken at fc's fall against the held copy's settled values.

Wake-up and ready after en by fast-charge count, at the latest phase:

{{counts_table}}

From the wake bench of {{counts_run}}, with en placed as in the wake bench and the reference at en. Each row's run is a folder of that run, and the computed span is that of the table above (model), before the detector's delay.

Wake-up and ready after en by the clock's phase at en, with the default count:

{{phases_table}}

From the wake bench of {{counts_run}}, with fc_cycles of {{default_fc_cycles}} and the reference at en. en and the clock are compared at the middle of their 1 ns edges.

## Reference detector

{{detector_table}}

From the reference_detector bench of {{whole_run}}. The trip levels come from 10 us ramps of the current into the iref port, in percent of the nominal Iref, and the trip ratio is the current at the second trip over that at the first. The hysteresis is the step of the detector's node at its trip, and each delay runs from the middle of a 1 ns step of the full reference to its output at vdd/2.

## Late reference

The wake bench's woken copy runs with its reference arriving late, against the same held copy at its operating point, and en placed so that the later detector trip just catches a clock edge, the earliest ready.

{{late_table}}

The reference arrives {{late_delay}} after en, in the wake_late bench of {{whole_run}}, at the two corners above only, against the same held copy as the wake bench. The model's column comes from the envelope bench of the same run.

## Reference at ready

The gate and casc at ready, against their settled values, in the bias bench with the sequencer co-simulated, for the reference arriving as a step, late, rising in either shape at its limit and slower, and low. en is placed at each corner so that the later detector trip just catches a clock edge, which qualifies the reference earliest and leaves the bias least settled at ready.

{{bias_table}}

The reference at en comes from the bias bench of {{whole_run}}, whose errors are against its own settled values. The other cases come from the bias_reference bench of the same run, against the settled values of its run with the reference at en, except the reference at 80%, which is held against its own. The project's rows above bound the gate and casc at ready.

## Supply current during wake-up

The supply current is averaged over each clock period from the end of the power-down windows to the settled window, with no tone at the input. The peak is the greatest of those averages, and it has no limit in the specification. The transient runs on stiff rails at the IP's pins, and the bond wires and the chip's decoupling enter the in-band lines through the .ac transfers from vdd and vss to rfout.

{{supply_table}}

From the supply bench of {{whole_run}}, with the sequencer as its routed netlist of the kit's standard cells. A corner given with temp=85 is that corner at 85 C. The settled current is the power over vdd.

## Clock after ready

The chip stops the clock at its source once clock_request falls, and the sequencer's own clock gate stops its flip-flops after ready whether the chip does or not. A chip that keeps the clock running pays the larger in-band line below.

{{quiet_clock_table}}

From the supply bench of {{whole_run}}, with the chip's gate following clock_request from en on. The edges are counted at every flip-flop's clock pin of the routed sequencer, and the pulses at the IP's clk pin once the chip's gate has closed. The line is the sequencer's supply current at each clock harmonic in the band after ready, carried to rfout by the .ac transfer from the supply and referred to the input by the gain.

At tt, the largest in-band line with the chip's gate closed by clock_request and with it held open after ready, and the settled power with the sequencer's flip-flops stopped after ready and with them clocked:

{{clock_tt_table}}

From the supply bench of the same run. The power with the flip-flops clocked is an estimate, in which the sequencer's supply current in its clocked periods between en and ready takes the place of its current in the settled window.

## Reference on in power-down

The reference may be on while en is low. The copy into the PMOS mirror and the detector's copy are cut by series switches, so the supply then carries the reference's own current and little more.

{{reference_on_table}}

From the supply bench of {{whole_run}}, with en low and the clock running. The reference's own current is measured at the iref port, since the bench's mirror copies it with an error of 1 to 2.5 uA.

## Envelope model

The envelope model carries the amplifier's gain, input match and noise, and the settling of the bias after en, at baseband. Its parameters are fitted at each corner to block simulations of the extracted core that the sign-off runs. It is compared with the transistors on the wake-up time.

{{model_table}}

Gain, NF and S11 come from the envelope bench, and the wake-up times, their difference and the speed from the model bench, both of {{whole_run}} with fc_cycles of {{default_fc_cycles}}. The model bench runs the model and the transistors at the same corner, and its speed is the ratio of their CPU times.

The model's gain, NF and S11 are taken into the mixer load alone, as the receiver sees them, with no 50 Ohm port on rfout. The output then swings far more than in the S-parameter bench, and part of that swing returns to the input through the cascode, whose gate Cbyp holds to about 27 Ohm at 2.44 GHz. S11 therefore reads about 5 dB above the S-parameter bench's figure, and above -8 dB at every corner, while the specification's row is set with the 50 Ohm port in place and holds. The speed ratio counts the model's wake-up against the transistors' wake transients (the woken copy and the held copy, as the wake bench needs), and leaves out the block runs, which the model pays once at each corner.

Long duty-cycled listen sequences run on the model alone, since they are far too long for the transistors. In each interval en rises at a random phase of the clock, and falls once the gain has been settled for the listen window.

{{listen_table}}

From run listen at commit {{listen_commit}}, with the interval, window, count and seed that its command gives, on the model's parameters from the envelope bench of {{whole_run}} at tt.

## Simulation time

Each bench's CPU time in the sign-off runs, summed over its runs at the corners, temperatures and mismatch samples, from the simulation_cpu_minutes line that each command bench prints for its ngspice runs. The deck benches print none, nor do the logic, flow and rules benches, which run no ngspice. The fault runs of the sign-off are not counted.

{{cpu_table}}
