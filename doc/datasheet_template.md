# simmer-wake

simmer-wake is a 2.4 GHz low-noise amplifier in IHP SG13G2 for the duty-cycled IEEE 802.15.4 receiver of a wireless sensor chip. It wakes from power-down to within 1 dB of its settled gain in well under 1 us, so a receiver that listens for a few microseconds in every interval spends little of its energy waiting for the amplifier.

The amplifier is an inductively degenerated cascode of 1.2 V (sg13_lv) devices. Its input gate is biased from a replica of the input device through a 130 kOhm rppd resistor behind the 2 pF coupling capacitor, so the resistor adds almost no noise. Through the resistor alone the gate would take close to a microsecond to settle, as the results with fast charge off show. For a counted number of 32 MHz clock cycles, a fast-charge switch ties the input gate to the replica's diode node through 5 kOhm, a second one shorts the cascode bias filter, and four more copies of the cascode bias leg run at half its scale. Both nodes settle within that interval. Both switches then open, and the settled nodes draw no current through the resistor or the filter.

The reference current need not arrive with enable. A reference detector copies Iref into an rppd load and asserts ref_ok once Iref passes about half its value. The sequencer wake_seq starts the fast-charge count only once it has seen ref_ok, raises ready shortly after fast charge ends, and then stops its own clock.

```
 50 ohm ─ Lg ─ pad ─ rfin ─ Cc ─ gate ─ M1 ─ src ─ Ls ─ vss
                                  │      │
                   diode ── Rb ───┤      M2 (gate: casc) ─ rfout ─┬─ Ld ∥ Rload ─ vdd
        diode ── S1 ── 5 kOhm ────┘                                └─ 150 fF mixer
 iref ─ NMOS diode ─ copy ─ cut ─ PMOS mirror ─┬─ M3, M4 replica ─ diode
                                               └─ cascode bias leg (five legs during fc) ─ Rf ─ casc ─ Cbyp
                                                                                S2 shorts Rf during fc
 iref ─ reference detector (1/10 copy into rppd, powered by en) ─ kit buffer ─ ref_ok
 clk, en, rst_n, ref_ok, fc_cycles[3:0] ─ wake_seq ─ bias_en, fc ─ kit buffers ─ switches; ready
```

## Blocks

| Block | Contents | View in the results |
|---|---|---|
| lna_core | M1 and M2 (160 um at 0.13 um, 40 fingers), the replica mirror M3 and M4 at the centre of M1's and M2's finger arrays, Cc, Rb, the fast-charge switches S1 (a transmission gate of 8 um devices) and S2 | drawn, extracted by Magic with capacitance only |
| lna_cascbias | Iref input and its copy, cut by bias_en in power-down, PMOS mirror, cascode bias leg and the four legs that fc switches in, Rf 20 kOhm, Cbyp 2.4 pF | schematic |
| lna_pdswitch | pull-downs on gate, diode and casc, pull-up of the PMOS mirror gate | schematic |
| lna_reference_detector | a 1/10 copy of Iref, cut by en, into an rppd load, a PMOS comparator on the load's drop, hysteresis by shorting part of the load once ref_ok is high | schematic |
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
| ref_ok | simmer_wake | out | the detector's output through a kit buffer, high while Iref is present and en is high |
| en | wake_seq | in | enable, asynchronous, low for power-down |
| rst_n | wake_seq | in | reset, asynchronous, active low |
| ref_ok | wake_seq | in | from simmer_wake's ref_ok, asynchronous |
| clk | wake_seq | in | 32 MHz clock |
| fc_cycles[3:0] | wake_seq | in | fast-charge length in clock cycles, 0 for fast charge off; must change only while en is low |
| bias_en, fc | wake_seq | out | to bias_en_logic and fc_logic |
| ready | wake_seq | out | high once the output envelope has settled |
| vdd, vss | both | supply | 1.08 to 1.32 V, shared by the amplifier and the sequencer |

## Operating conditions

| Quantity | Value |
|---|---|
| Band | 2.400 to 2.4835 GHz |
| Source | 50 Ohm, through Lg |
| Load | the mixer, modelled as 150 fF on rfout, with a 50 Ohm port in parallel for S-parameters |
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Clock | 32 MHz, also running in power-down for the power-down current |
| Reference current | 125 uA, arriving at or after en and rising from zero to its full value within {{reference_ramp}} |
| fc_cycles | {{default_fc_cycles}} in every result below unless a table says otherwise |

The reference current may arrive at any time after en. bias_en rises with en alone, while fast charge waits for ref_ok, so ready and the wake-up then count from the reference's arrival. The wake-up is therefore counted from en or from the reference's arrival, whichever is later. The detector trips near half of Iref, so a reference that takes longer than {{reference_ramp}} to rise starts fast charge on a partial current, and the gate and casc are still off at ready. The results for a {{reference_long_ramp}} ramp under Reference at ready show what happens outside this timing. A reference that is on in power-down costs only its own current, since both of its copies are cut.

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

The noise figure comes from .noise with the bias settled and fc low. The sequencer's clock is stopped after ready, and ngspice has no periodic noise analysis, so the clock's effect on the noise is not simulated.

{{sparameters_plot}}

{{noise_plot}}

## Area

{{area_table}}

{{layout_plot}}

## Wake-up

A -40 dBm tone at 2.44 GHz enters through 50 Ohm, and en rises with the reference. The wake-up time runs from en crossing vdd/2 to the last entry of the output envelope into 1 dB of its settled value in a copy of the circuit whose en is held high. The envelope is the amplitude of rfout in each period of the tone. With fast charge off (fc_cycles of 0), the input gate charges through Rb alone, as in the usual design.

{{wake_table}}

{{wake_plot}}

## Sequencer

Every flip-flop of wake_seq is clocked through the kit's and2 of clk and en and then the kit's latch-based clock gate (sg13g2_lgcp_1), which is enabled by not ready. No flip-flop is clocked in power-down or after ready. en low clears the sequencer at once, so bias_en, fc and ready fall without a clock. en and ref_ok each pass a two-stage synchroniser.

bias_en rises on the second gated clock edge after en. The reference's first stage is set on the first gated edge after ref_ok, and ref_ok must then hold for REFERENCE_HOLD_CYCLES ({{reference_hold_cycles}}) more edges. fc rises on the edge after both bias_en and that hold, and stays high for fc_cycles cycles. ready rises SETTLE_CYCLES ({{settle_cycles}}) cycles after fc falls. A fast charge shorter than FAST_CHARGE_MINIMUM ({{fast_charge_minimum}}) cycles leaves the gate to settle through Rb, so with fc_cycles below it, 0 included, ready waits RESISTOR_WAIT_CYCLES ({{resistor_wait_cycles}}) cycles from the edge on which fc would rise. ref_ok falling clears fc and ready at once while bias_en stays high, and the count starts again when the reference returns. en and the reference are asynchronous to the clock, so each time after them spans a clock cycle.

{{modes_table}}

In the transistor runs, en starts to rise 1 ns before a clock edge. ref_ok follows en by the detector's delay and misses that edge, which is the worst clock phase:

{{ready_table}}

Wake-up and ready after en by fast-charge count, at the worst clock phase:

{{counts_table}}

Wake-up and ready after en by the clock's phase at en, with the default count:

{{phases_table}}

## Reference detector

{{detector_table}}

## Late reference

The wake bench's woken copy runs with its reference arriving late, against the same held copy.

{{late_table}}

## Reference at ready

The gate and casc at ready, against their settled values, in the bias bench with the sequencer co-simulated, for the reference arriving as a step at en, as a step {{reference_late}} after en, and as ramps from en:

{{bias_table}}

The {{reference_long_ramp}} ramp lies outside the reference's timing, and its rows stand open among the project's rows above.

## Supply current during wake-up

The supply current is averaged over each clock period from the end of the power-down windows to the settled window, with no tone at the input. The peak is the greatest of those averages, and it has no limit in the specification. vdd and vss reach the IP through bond wires, with the chip's decoupling between them.

{{supply_table}}

## Clock after ready

{{quiet_clock_table}}

The settled power with the sequencer's clock stopped after ready and with it running:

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
