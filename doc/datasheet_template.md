# simmer-wake

simmer-wake is a 2.4 GHz low-noise amplifier in IHP SG13G2 for the duty-cycled IEEE 802.15.4 receiver of a wireless sensor chip. It wakes from power-down to within 1 dB of its settled gain in well under 1 us, so a receiver that listens for a few microseconds in every interval spends little of its energy waiting for the amplifier.

The amplifier is an inductively degenerated cascode of 1.2 V (sg13_lv) devices. Its input gate is biased from a replica of the input device through a 130 kOhm rppd resistor behind the 2 pF coupling capacitor, so the resistor adds almost no noise. Through the resistor alone the gate would take close to a microsecond to settle, as the results with fast charge off show. For a counted number of 32 MHz clock cycles after enable, a fast-charge switch ties the input gate to the replica's diode node through 5 kOhm, a second one shorts the cascode bias filter, and four more copies of the cascode bias leg run at half its scale. Both nodes settle within that interval. Both switches then open, and the settled nodes draw no current through the resistor or the filter. The sequencer wake_seq counts the cycles and raises ready once the output has settled.

```
 50 ohm ─ Lg ─ pad ─ rfin ─ Cc ─ gate ─ M1 ─ src ─ Ls ─ vss
                                  │      │
                   diode ── Rb ───┤      M2 (gate: casc) ─ rfout ─┬─ Ld ∥ Rload ─ vdd
        diode ── S1 ── 5 kOhm ────┘                                └─ 150 fF mixer
 iref ─ NMOS diode ─ PMOS mirror ─┬─ M3, M4 replica ─ diode
                                  └─ cascode bias leg (five legs during fc) ─ Rf ─ casc ─ Cbyp
                                                                   S2 shorts Rf during fc
 clk, en, rst_n, fc_cycles[3:0] ─ wake_seq ─ bias_en, fc ─ kit buffers ─ switches; ready
```

## Blocks

| Block | Contents | View in the results |
|---|---|---|
| lna_core | M1 and M2 (160 um at 0.13 um, 40 fingers), the replica mirror M3 and M4 at the centre of M1's and M2's finger arrays, Cc, Rb, the fast-charge switches S1 and S2 | drawn, extracted by Magic with capacitance only |
| lna_cascbias | Iref input, PMOS mirror, cascode bias leg and the four legs that fc switches in, Rf 20 kOhm, Cbyp 2.4 pF | schematic |
| lna_pdswitch | pull-downs on gate, diode and casc, pull-up of the PMOS mirror gate | schematic |
| simmer_wake | the three above, kit buffers and inverters to the switch gates, Rload of 750 Ohm rppd across Ld | schematic around the extracted core |
| wake_seq | the sequencer, SystemVerilog through the kit's standard cells and stock OpenROAD flow | RTL, gate netlist and routed layout |

Lg, Ls and Ld are not part of the IP. The results use lumped coils of 12.5 nH, 0.34 nH and 15.3 nH with a Q of 10 at 2.44 GHz.

## Ports

| Port | Block | Direction | Description |
|---|---|---|---|
| rfin | simmer_wake | in | RF input, after Lg and the pad |
| src | simmer_wake | inout | M1 source, to Ls |
| rfout | simmer_wake | out | cascode drain, to Ld and the mixer |
| iref | simmer_wake | in | 125 uA reference current, which must be off in power-down |
| bias_en_logic, fc_logic | simmer_wake | in | bias_en and fc from wake_seq, buffered inside simmer_wake |
| en | wake_seq | in | enable, asynchronous, low for power-down |
| rst_n | wake_seq | in | reset, asynchronous, active low |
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
| Reference current | 125 uA, off in power-down |
| fc_cycles | 8 in every result below unless a table says otherwise |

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
| model | the baseband envelope model, fitted to block simulations of the same run at the same corner |
| RTL and gate netlist | the sequencer's RTL and its synthesised netlist, simulated in Icarus |
| routed layout | the sequencer after the stock OpenROAD flow |

{{cells_note}}

The status of each row is the sign-off's own verdict, from its report. The sign-off's table calls a row of a configuration of kind models met "on the schematic" whenever any block in it is a schematic, so the source column gives what each bench simulated instead.

The specification's rows, each held at every corner unless it names fewer:

{{specification_table}}

The project's own rows, design margins held beside the specification:

{{project_table}}

The noise figure comes from .noise with the bias settled and fc low. The sequencer's clock keeps running while en is high, and its effect on the noise is not simulated, since ngspice has no periodic noise analysis.

{{sparameters_plot}}

{{noise_plot}}

## Area

{{area_table}}

{{layout_plot}}

## Wake-up

A -40 dBm tone at 2.44 GHz enters through 50 Ohm, and en rises. The wake-up time runs from en crossing vdd/2 to the last entry of the output envelope into 1 dB of its settled value in a copy of the circuit whose en is held high. The envelope is the amplitude of rfout in each period of the tone. With fast charge off (fc_cycles of 0), the input gate charges through Rb alone, as in the usual design.

{{wake_table}}

{{wake_plot}}

## Supply current during wake-up

The supply current is averaged over each clock period from the period in which en rises to the settled window, with no tone at the input. The peak is the greatest of those averages, and it has no limit in the specification.

{{supply_table}}

## Sequencer

en passes through a two-stage synchroniser, and every flip-flop is clocked through a gate of clk and en, so no flip-flop is clocked in power-down. en low clears the sequencer at once, so bias_en and fc fall without a clock. bias_en rises on the second clock edge after en rises, and fc rises with it unless fc_cycles is 0 and stays high for fc_cycles cycles. With fc_cycles of 8 or more, ready rises 4 cycles after fc falls. A shorter fast charge leaves the gate to settle through Rb, so with fc_cycles below 8, fast charge off included, ready waits 256 cycles after bias_en. Since en is asynchronous to the clock, each time after en spans one clock period.

{{modes_table}}

{{ready_check}}

## Envelope model

The envelope model carries the amplifier's gain, input match and noise, and the settling of the bias after en, at baseband. Its parameters are fitted at each corner to block simulations of the extracted core that the sign-off runs. It is compared with the transistors on the wake-up time.

{{model_table}}

The model's gain, NF and S11 are taken into the mixer load alone, as the receiver sees them, with no 50 Ohm port on rfout. The output then swings far more than in the S-parameter bench, and part of that swing returns to the input through the cascode, whose gate Cbyp holds to about 27 Ohm at 2.44 GHz. S11 therefore reads about 5 dB above the S-parameter bench's figure, and above -8 dB at every corner, while the specification's row is set with the 50 Ohm port in place and holds. In one trial outside CI with Cbyp ten times larger, the model read -8.7 dB at tt. The speed ratio counts the model's wake-up against the transistors' wake transients (the woken copy and the held copy, as the wake bench needs), and leaves out the block runs of about 35 s of ngspice, which the model pays once at each corner.

Long duty-cycled listen sequences run on the model alone, since they are far too long for the transistors. In each interval en rises at a random phase of the clock, and falls once the gain has been settled for the listen window.

{{listen_table}}
