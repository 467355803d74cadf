# simmer-wake

simmer-wake is a 2.4 GHz low-noise amplifier in IHP SG13G2 for the duty-cycled IEEE 802.15.4 receiver of a wireless sensor chip. It wakes from power-down to within 1 dB of its settled gain in well under 1 us, so a receiver that listens for a few microseconds in every interval spends little of its energy waiting for the amplifier.

The amplifier is an inductively degenerated cascode of 1.2 V (sg13_lv) devices. Its input gate is biased from a replica of the input device through a 130 kOhm rppd resistor behind the 2 pF coupling capacitor, so the resistor adds almost no noise. Through the resistor alone the gate would take close to a microsecond to settle, as the results with fast charge off show. From en until a counted number of 32 MHz clock cycles after the reference is qualified, a fast-charge switch ties the input gate to the replica's diode node through 5 kOhm, a second one shorts the cascode bias filter, and four more copies of the cascode bias leg run at half its scale, so both nodes follow the reference as it arrives. Both switches then open, and the settled nodes draw no current through the resistor or the filter.

The reference current need not arrive with enable, and may still be rising. A reference detector copies Iref into a tapped rppd load and trips twice, at ref_ok near half of Iref and at ref_high at about 1.3 times that current. The sequencer wake_seq raises bias_en and fc with en, without the clock, qualifies the reference from the time between the two trips, counts fast charge out and raises ready. Its output clock_request asks the chip for the clock from en until ready, so the chip can stop the clock at its source while the receiver listens.

```
 50 ohm ─ Lg ─ pad ─ rfin ─ Cc ─ gate ─ M1 ─ src ─ Ls ─ vss
                                  │      │
                   diode ── Rb ───┤      M2 (gate: casc) ─ rfout ─┬─ Ld ∥ Rload ─ vdd
        diode ── S1 ── 5 kOhm ────┘                                └─ 150 fF mixer
 iref ─ NMOS diode ─ copy ─ cut ─ PMOS mirror ─┬─ M3, M4 replica ─ diode
                                               └─ cascode bias leg (five legs during fc) ─ Rf ─ casc ─ Cbyp
                                                                                S2 shorts Rf during fc
 iref ─ reference detector (1/10 copy into tapped rppd, powered by en) ─ kit buffers ─ ref_ok, ref_high
 clk, en, rst_n, ref_ok, ref_high, fc_cycles[3:0] ─ wake_seq ─ bias_en, fc ─ kit buffers ─ switches; ready, clock_request
```

## Blocks

| Block | Contents | View in the results |
|---|---|---|
| lna_core | M1 and M2 (160 um at 0.13 um, 40 fingers), the replica mirror M3 and M4 at the centre of M1's and M2's finger arrays, Cc, Rb, the fast-charge switches S1 (a transmission gate of 8 um devices) and S2 | drawn, extracted by Magic with capacitance only |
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
| Load | the mixer, modelled as 150 fF on rfout, with a 50 Ohm port in parallel for S-parameters |
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Clock | 32 MHz; the chip may stop it while clock_request is low, and its first full pulse at clk follows clock_request's rise by at most L: one cycle and the delay of the chip's gate and clock path, 31.93 ns for a latch gate like the benches' at ss_cold (schematic, `signoff sim benches/supply_line.toml chip_clock_latency`, 31.56 to 31.93 ns over the corners); ready's figures below are taken through that gate |
| Reference current | 125 uA, arriving at or after en, rising from zero to its full value linearly within {{linear_limit}} or as a first order of time constant at most {{first_order_limit}}, or as one of the slower rises that hold again under Sequencer |
| fc_cycles | {{default_fc_cycles}} in every result below unless a table says otherwise |

The reference current may arrive at any time after en. bias_en and fc rise with en alone, so the gate follows the diode node as the reference arrives, while the count waits for the reference to be qualified. ready and the wake-up then count from the reference's arrival, so the wake-up is counted from en or from the reference's arrival, whichever is later. A reference whose rise lies in the band that misses under Sequencer is qualified as a step before it has risen far enough, and the gate and casc are still off at ready. A reference that is on in power-down costs only its own current, since both of its copies are cut. The power-down current is taken with the clock running, since the chip may ignore clock_request.

The results are given at five corners of process, supply and temperature:

{{corners_table}}

## Results

Every figure below names the run that made it and its source. The runs are these:

{{runs_table}}

The sources are named as follows.

| Source | Meaning |
|---|---|
| extracted layout | a transistor-level simulation in ngspice in which lna_core is the netlist that Magic extracted from the drawn layout, with capacitance only, and the blocks that are not drawn are their schematics |
| schematic | a transistor-level simulation with every block as its schematic |
| drawn layout | a measure of the drawn shapes themselves |
| model | the baseband envelope model, fitted to block simulations of the same run at the same corner, or its sequencer timing alone |
| RTL and gate netlist | the sequencer's RTL and its synthesised netlist, simulated in Icarus |
| routed layout | the sequencer after the stock OpenROAD flow |

{{cells_note}}

The status of each row is the sign-off's own verdict, from its report. The sign-off's table calls a row of a configuration of kind models met "on the schematic" whenever any block in it is a schematic, so the source column gives what each bench simulated instead. Benches that no process corner bears on (the sequencer's testbench, its flow and the layout rule script) give "no corner", and the flow's slack rows name the flow's own slow or fast corner.

The specification's rows, each held at every corner unless it names fewer:

{{specification_table}}

The project's own rows, design margins held beside the specification:

{{project_table}}

The headroom rows, each a device's Vds over its Vdsat:

{{headroom_table}}

The headroom rows hold at the five corners, but the project's margins miss at two crossings of the ranges outside CI. That item stands open in signoff/pending, which gives:

{{headroom_note}}

{{other_pending}}

The noise figure comes from .noise with the bias settled and fc low. The clock is stopped after ready, and ngspice has no periodic noise analysis, so the clock's effect on the noise is not simulated.

{{sparameters_plot}}

{{noise_plot}}

## Area

{{area_table}}

{{layout_plot}}

## Wake-up

A -40 dBm tone at 2.44 GHz enters through 50 Ohm, and en rises with the reference. en is placed at each corner so that the detector's later trip just misses a clock edge at clk, which gives the latest ready. The wake-up time runs from en crossing vdd/2 to the last entry of the output envelope into 1 dB of its settled value in a copy of the circuit whose en is held high. The envelope is the amplitude of rfout in each period of the tone. With fast charge off (fc_cycles of 0), the input gate charges through Rb alone, as in the usual design.

{{wake_table}}

{{wake_plot}}

## Sequencer

bias_en is en and rst_n, and fc is en and rst_n while fc_cycles is not 0 and released is low, so both rise and fall with en without the clock. clock_request is en and rst_n while ready is low. Every flip-flop of wake_seq is clocked through the kit's and2 of clk and en and then the kit's latch-based clock gate (sg13g2_lgcp_1), which is enabled by not ready, so no flip-flop is clocked in power-down or after ready. en, ref_ok and ref_high each pass a two-stage synchroniser on that gated clock, and ref_ok low clears the reference's synchronisers, its qualification, released and ready at once: clock_request rises again, fc too unless fc_cycles is 0, and bias_en stays high.

The reference is qualified from the gap between the two synchronised trips. A gap of at most one cycle is a step, and the edge that sets the later synchroniser qualifies it. A longer gap is a ramp, which waits RAMP_MULTIPLE ({{ramp_multiple}}) cycles for each cycle of the gap after the second trip. Without ref_high for RAMP_TIMEOUT_CYCLES ({{ramp_timeout_cycles}}) cycles, the reference is qualified after the longest wait, RAMP_MULTIPLE times RAMP_TIMEOUT_CYCLES cycles. released is set on the fc_cycles-th gated edge after qualification, and ready SETTLE_CYCLES ({{settle_cycles}}) edges later. A fast charge shorter than FAST_CHARGE_MINIMUM ({{fast_charge_minimum}}) cycles leaves the gate to settle through Rb, so with fc_cycles below it, 0 included, ready waits RESISTOR_WAIT_CYCLES ({{resistor_wait_cycles}}) cycles after qualification. The chip's clock reaches clk at most L after clock_request rises; E1 below is the first gated edge, and a reference that trips before E1 is qualified as a step on E2. en and the reference are asynchronous to the clock, so each time after them spans a clock cycle.

{{modes_table}}

A rise short enough is near its value at ready even when it is taken as a step, and a rise long enough spreads the two trips over a gap that sets a wait. Between the two lies a band that misses, since the gap is read in whole cycles and the second trip comes at only about 1.3 times the first:

{{limits_table}}

In the transistor runs the reference arrives at en, and en is placed at each corner so that the later detector trip lands just after a clock edge at clk and misses it, the latest phase:

{{ready_table}}

Wake-up and ready after en by fast-charge count, at the latest phase:

{{counts_table}}

Wake-up and ready after en by the clock's phase at en, with the default count:

{{phases_table}}

## Reference detector

{{detector_table}}

## Late reference

The wake bench's woken copy runs with its reference arriving late, against the same held copy at its operating point, and en placed so that the later detector trip just catches a clock edge, the earliest ready.

{{late_table}}

## Reference at ready

The gate and casc at ready, against their settled values, in the bias bench with the sequencer co-simulated, for the reference arriving as a step, late, rising in either shape at its limit and slower, and low. en is placed at each corner so that the later detector trip just catches a clock edge, which qualifies the reference earliest and leaves the bias least settled at ready.

{{bias_table}}

## Supply current during wake-up

The supply current is averaged over each clock period from the end of the power-down windows to the settled window, with no tone at the input. The peak is the greatest of those averages, and it has no limit in the specification. The transient runs on stiff rails at the IP's pins, and the bond wires and the chip's decoupling enter the in-band lines through the .ac transfers from vdd and vss to rfout.

{{supply_table}}

## Clock after ready

The chip stops the clock at its source once clock_request falls, and the sequencer's own clock gate stops its flip-flops after ready whether the chip does or not. A chip that keeps the clock running pays the larger in-band line below.

{{quiet_clock_table}}

The settled power with the sequencer's flip-flops stopped after ready and with them clocked:

{{clock_power}}

## Reference on in power-down

The reference may be on while en is low. The copy into the PMOS mirror and the detector's copy are cut by series switches, so the supply then carries the reference's own current and little more.

{{reference_on_table}}

## Envelope model

The envelope model carries the amplifier's gain, input match and noise, and the settling of the bias after en, at baseband. Its parameters are fitted at each corner to block simulations of the extracted core that the sign-off runs. It is compared with the transistors on the wake-up time.

{{model_table}}

The model's gain, NF and S11 are taken into the mixer load alone, as the receiver sees them, with no 50 Ohm port on rfout. The output then swings far more than in the S-parameter bench, and part of that swing returns to the input through the cascode, whose gate Cbyp holds to about 27 Ohm at 2.44 GHz. S11 therefore reads about 5 dB above the S-parameter bench's figure, and above -8 dB at every corner, while the specification's row is set with the 50 Ohm port in place and holds. The speed ratio counts the model's wake-up against the transistors' wake transients (the woken copy and the held copy, as the wake bench needs), and leaves out the block runs, which the model pays once at each corner.

Long duty-cycled listen sequences run on the model alone, since they are far too long for the transistors. In each interval en rises at a random phase of the clock, and falls once the gain has been settled for the listen window.

{{listen_table}}
