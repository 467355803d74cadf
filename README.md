# simmer-wake

simmer-wake is a 2.4 GHz low-noise amplifier IP in IHP SG13G2 for the duty-cycled IEEE 802.15.4 receiver of a wireless sensor chip. It is an inductively degenerated cascode whose input gate is biased through a 130 kOhm rppd resistor behind the coupling capacitor, so the resistor adds almost no noise. It wakes from power-down to within 1 dB of its gain in well under 1 us. For a counted number of 32 MHz cycles after enable, a fast-charge transmission gate ties the input gate to the replica's diode node through 5 kOhm, and a second one shorts the cascode bias filter, while four more copies of the cascode bias leg at half its scale run, so casc leads and both nodes settle within the fast-charge interval. Both switches then open, and the settled nodes need no current through the resistor or the filter. The series resistor keeps the RF on the gate off the diode node while the first switch is closed.

```
 50 ohm ─ Lg ─ pad ─ rfin ─ Cc ─ gate ─ M1 ─ src ─ Ls ─ vss
                                  │      │
                   diode ── Rb ───┤      M2 (gate: casc) ─ rfout ─┬─ Ld ∥ Rload ─ vdd
        diode ── S1 ── 5 kOhm ────┘                                └─ 150 fF mixer
 iref ─ NMOS diode ─ PMOS mirror ─┬─ Iref ─ M3, M4 replica ─ diode
                                  └─ Iref/2.5 (x3 during fc) ─ cascode bias leg ─ Rf ─ casc ─ Cbyp
                                                                   S2 shorts Rf during fc
 clk, en, rst_n, fc_cycles[3:0] ─ wake_seq ─ bias_en, fc ─ kit buffers ─ switches; ready
```

Iref enters an NMOS diode and is copied by a PMOS mirror into the replica's diode node and into the cascode bias legs. The plan fed the replica from Iref directly, but the cascode bias needs its own copy of Iref before the replica can sink any current, so both take a copy.

The sequencer wake_seq is placed and routed by the kit's stock OpenROAD flow, and its routed netlist is what the supply bench simulates. A baseband envelope model, fitted at each corner to block runs of the same circuit, agrees with the transistors' wake-up within a few nanoseconds and runs the long duty-cycled listen sequences that no transistor run can reach. The datasheet (doc/datasheet.md) is the reference for a user of the IP.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_stage | blocks/lna_stage.sp | M1 and M2, 160 um at 0.13 um in 40 fingers at 2.7 mA, Cc 2 pF cap_cmim, Rb 130 kOhm rppd |
| lna_mirror | blocks/lna_mirror.sp | M3 (two 4 um fingers, 1/20 of M1) and M4 (two 6 um fingers), wide-swing |
| lna_fastcharge | blocks/lna_fastcharge.sp | S1 and S2, transmission gates of 2 um devices, 5 kOhm rppd between S1 and the gate, half-width dummies on S1 |
| lna_core | blocks/lna_core.sp | the three above, drawn by layout/lna_core.py and extracted in every bench |
| lna_cascbias | blocks/lna_cascbias.sp | Iref input and a PMOS mirror near weak inversion, a cascode bias leg (diode at M2's density over rppd) and four at half its scale switched by fc, Rf 20 kOhm, Cbyp 2.4 pF |
| lna_pdswitch | blocks/lna_pdswitch.sp | pull-downs on gate, diode and casc, pull-up of the PMOS mirror gate |
| simmer_wake | blocks/simmer_wake.sp | the top, with kit buffers and inverters to the switch gates and Rload of 750 Ohm |
| wake_seq | rtl/wake_seq.sv | the sequencer, 85 cells after the stock flow (flow/) |

Lg (12.5 nH), Ls (0.34 nH) and Ld (15.3 nH) are lumped coils with Q = 10 at 2.44 GHz in the benches (benches/fixture.inc), outside the IP. Iref is 125 uA. The sizes are the particle swarm's point (sizing/README.md), rounded to drawable sizes. lna_cascbias and lna_pdswitch stay schematic and are simulated without wire loads, since the nets that matter there (mirror_gate, casc_bias) carry far larger device capacitance.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | in | RF input after Lg and the pad |
| src | inout | M1 source, to Ls |
| rfout | out | cascode drain, to Ld, Rload and the mixer |
| iref | in | 125 uA reference, off in power-down |
| bias_en_logic, fc_logic | in | the sequencer's bias_en and fc, through kit buffers inside simmer_wake |
| en, rst_n, clk, fc_cycles[3:0], ready | in, out | the sequencer's ports (rtl/wake_seq.sv) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Sequencer

wake_seq (rtl/wake_seq.sv) is checked in Icarus by a self-checking testbench (rtl/wake_seq_bench.sv) against its own cycle model of the sequence, with fc_cycles of 0, 1, 7, 8 and 15, en falling during fc and during the settle wait, en pulses shorter than a clock period with the clock high and low, rst_n asserted mid-sequence and the clock stopped in power-down, and by a reset test (rtl/wake_seq_reset_bench.sv) that starts every input at 0, 1 or unknown and counts every unknown output after reset. Both run on the RTL and on the flow's routed netlist with the kit's cell models (rtl/logic_bench.py, the logic bench). flow/run.py takes the RTL through the stock OpenROAD flow with the slow and fast corners, a 5% derate in flow/wake_seq.sdc, and the 32 MHz clock through its and2 gate. It then runs the kit's KLayout DRC deck on the GDS, times each corner alone from the final database and parasitics, and prints violations, slack and area (the flow bench).

## Envelope model

simmer/model.py carries the amplifier as the receiver sees it: complex gain across the band into the mixer load, input reflection and mismatch loss, input-referred noise as a seeded Gaussian sequence, the sequencer's timing, and the settling of the gate and casc after en, with fast charge on and off. simmer/model_bench.py fits its parameters at each corner from block runs (benches/model_blocks.sp and benches/model_bias.sp) of the extracted core, without the wake transient, and writes them to model_parameters.json in the run folder. Its equations are in simmer/README.md. The envelope bench prints the model's own figures, with project rows at the specification's limits. The model bench also runs the wake bench's transient and prints the difference of the two wake-up times.

The model bench times both wake-ups in the same run. In the CI run of commit bb18410 at tt, the transistors' wake transients took 340 CPU seconds and the model's wake-up 1.3 ms, so the model ran the same wake-up about 270,000 times faster (speed_ratio 266932; 270,000 to 410,000 over the five corners, since the model's time is a millisecond or so). The transistors' time is that of both wake decks, the woken copy and the held copy, and the model's block runs, about 35 s of ngspice, are paid once at each corner and are not counted.

`make listen` fits the model at tt and runs 10,000 listen windows, each woken at a random phase of the clock, with the gain settled for one 802.15.4 symbol (16 us) every millisecond. The same command on the tt parameters of the CI run of commit bb18410, with seed 1, gave:

| Fast charge | Energy a window | Mean supply current | Share of the on-time spent waking | Wake-up, mean and longest |
|---|---|---|---|---|
| on (fc_cycles 8) | 62.28 nJ | 51.90 uA | 0.49% | 0.079 and 0.095 us |
| off | 63.33 nJ | 52.77 uA | 5.0% | 0.849 and 0.865 us |

These figures come from the model. They hold the amplifier's own currents from the block runs, with its power-down current of 9.5 nA at tt, and leave out the sequencer's.

Into the mixer load alone, without the S-parameter bench's 50 ohm port on rfout, the model's block runs read S11 of -7.0 to -8.0 dB over the corners, against -12.0 to -13.9 dB with the port, because the far larger output swing returns to the input through the cascode. The specification sets S11 with the port in place, where it holds, and the datasheet gives the figures.

## Results

Every figure below comes from the `signoff run` of both configurations that .ci/run made on a clean clone of commit bb18410 on 2026-12-24, with an empty HOME, unless its row names another run. In every bench the core (lna_core) is the netlist that Magic extracted from the drawn layout, with capacitance only, and the other blocks (lna_cascbias, lna_pdswitch, the kit's buffers and the sequencer's cells) are their schematics. The cells.spice of each run holds lna_core "extracted by Magic", and signoff names the other blocks as simulated from SPICE with no layout. signoff's own table still calls each row "met on the schematic", which for a configuration of kind models it writes whenever any block is a schematic. The five corners are tt (1.20 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C) and ff_cold and ff_hot (1.32 V, -40 and 85 C). Both `signoff run signoff/lna_core.toml` and `signoff run signoff/simmer_wake.toml` ended in SIGNOFF PASS. doc/datasheet.md holds the same figures with the plots.

| Row | Limit | Typical | Worst | Worst at | Netlist |
|---|---|---|---|---|---|
| S21 across 2.400 to 2.4835 GHz | at least 10 dB | 12.37 dB | 11.76 dB | ss_hot | extracted core |
| S21, 20 mismatch samples | at least 10 dB | | 12.07 dB | tt, sample 9 | extracted core |
| S21 of the core alone (lna_core.toml) | at least 10 dB | 12.37 dB | 11.76 dB | ss_hot | extracted core |
| NF at 2.44 GHz | at most 4.5 dB | 2.23 dB | 2.60 dB | ss_hot | extracted core |
| S11 across the band | at most -8 dB | -12.97 dB | -12.00 dB | ff_cold | extracted core |
| Rollett k, 0.1 to 10 GHz | above 1 | 2.68 | 2.66 | ss_hot | extracted core |
| \|delta\|, 0.1 to 10 GHz | below 1 | 0.894 | 0.906 | ss_cold | extracted core |
| Wake-up, sequencer co-simulated | at most 1 us | 0.085 us | 0.085 us | tt | extracted core |
| Settled gain into the mixer load | at least 10 dB | 31.80 dB | 31.01 dB | ff_hot | extracted core |
| Power-down current at 85 C, clock running | at most 2 uA | 0.222 uA | 1.132 uA | ff_hot | extracted core, routed sequencer |
| Power, reference included | at most 8 mW | 3.89 mW | | tt only | extracted core, routed sequencer |
| Envelope model against the transistors, wake-up difference | at most 0.15 us | 0.0034 us | 0.0045 us | ss_hot | model, and the extracted core |
| Sequencer testbench, failed checks | none | 0 | | | RTL and routed netlist |
| Sequencer reset test, unknown outputs | none | 0 | | | RTL and routed netlist |
| Sequencer after the stock flow, routing and DRC violations | none | 0 | | | routed layout |
| Sequencer setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | | 14.59 and 0.138 ns | setup slow, hold fast | routed layout |
| NF, stretch | at most 3 dB | 2.23 dB | | tt only | extracted core |
| IIP3, stretch | at least -10 dBm | -5.01 dBm | | tt only | extracted core |
| Headroom of M1, M2, M3, M4 (project rows) | at least 50 mV | 78.5, 705, 85.8, 150 mV | 66.3, 581, 60.6, 51.9 mV | ff_hot, ss_hot, ff_hot, ff_hot | extracted core |
| Headroom of the PMOS copies, leg and feed (project rows) | at least 50 mV | 231, 484 mV | 67.0, 314 mV | ss_hot, ss_cold | extracted core |
| M1 current over twenty times the replica's, 20 mismatch samples (project row) | 0.85 to 1.15 | | 0.895 to 1.034 | tt | extracted core |
| Gate settling within 2 mV after en, 20 mismatch samples (project row) | at most 250 ns | | 91 to 104 ns | tt | extracted core |
| Envelope model's own wake-up, gain and NF (project rows at the specification's limits) | at most 1 us, at least 10 dB, at most 4.5 dB | 0.088 us, 32.02 dB, 2.23 dB | 0.088 us, 31.22 dB, 2.60 dB | tt, ff_hot, ss_hot | model |
| LU.b and wide-line spacing, the project's own script (lna_core.toml) | none | 0 and 0 | | | drawn core |
| DRC in the kit's deck, and LVS (lna_core.toml) | no error, a match | 0 errors, match | | | drawn core |

The wake bench at each corner, with fc_cycles of 8. The errors are the gate and casc voltages at the fall of fc against the held-high copy's settled values.

| Corner | wake_us | gain_db | small-signal gain, dB | gate_error_mv | casc_error_mv | ready after en, us |
|---|---|---|---|---|---|---|
| tt | 0.085 | 31.80 | 32.02 | -0.43 | -0.04 | 0.418 |
| ss_cold | 0.082 | 32.71 | 32.93 | -0.27 | -0.47 | 0.418 |
| ss_hot | 0.082 | 31.63 | 31.85 | -0.57 | -0.07 | 0.418 |
| ff_hot | 0.072 | 31.01 | 31.22 | -0.67 | -0.66 | 0.418 |
| ff_cold | 0.076 | 32.02 | 32.24 | -0.52 | -0.47 | 0.418 |

The greatest supply current averaged over one clock period from en to the settled window (peak_supply_ma) is 3.36 mA at tt (27 C), 3.12 mA at ss_hot and 3.63 mA at ff_hot (85 C), against settled currents of 3.24, 3.01 and 3.50 mA, from the same run's supply bench with the routed sequencer. It has no limit. An earlier run of the bench at every corner at its own temperature, with the Yosys netlist of the sequencer (`signoff sim signoff/simmer_wake.toml supply` on commit 539b16b), gave 3.50 mA against 2.92 mA settled at ss_cold, where the gate overshoots during fast charge, 1.2 times the settled current, and within 5% of it elsewhere.

The drawn core (doc/lna_core_layout.png) covers 4362 um2 (lna_core.area_um2). The sequencer's 85 cells cover 1428 um2 in a core of 3629 um2 in the flow's floorplan. Lg, Ls and Ld were not retuned for the extracted core, which read S21 about 1 dB below the schematic at tt while every row kept its margin. The power-down current at ff_hot is 1.13 uA with the routed sequencer, against 0.99 uA with its Yosys netlist and 0.84 uA before the PMOS mirror was widened for headroom. The crossings of the ranges and fast charge on against off are in doc/crossings.md, and the swarm's run in sizing/README.md.

## Use

Two commands do all set-up (a Python environment in build/venv with the packages in requirements.txt, the Icarus image of the sequencer, its pass through the stock flow in build/flow with the routed netlist in SPICE, and the core's GDS in build/layout):

| Command | What it does |
|---|---|
| `make typical` | runs every bench at the typical corner and prints its figures |
| `make test` | runs the pytest cases (measurement code, model, layout rule script, datasheet) beside `signoff run` whole on signoff/lna_core.toml and then on signoff/simmer_wake.toml |

Longer runs stay outside CI, and their results are recorded in the documents below:

| Command | What it does |
|---|---|
| `make size` | the particle swarm, 16 particles by 12 iterations, into sizing/record.json |
| `make wake-compare` | the wake bench with fast charge on and off, at tt and ss_cold |
| `make crossings` | each block's shortest benches at the crossings of the specification's ranges |
| `make layout-png` | the picture of the drawn core in doc/lna_core_layout.png |
| `make listen` | the envelope model fitted at tt, then 10,000 listen windows with fast charge on and off (LISTEN_INTERVAL, LISTEN_WINDOW and LISTEN_COUNT set them) |
| `make datasheet` | doc/datasheet.md and its plots, from the runs that `make test` and `make wake-compare` leave in build/ |
| `make logic-bench` | the sequencer's testbench and reset test alone, into build/logic/bench |

The project needs `signoff`, the sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. Items still open stand in signoff/pending with their reasons, and CI prints that list. .ci/run installs what the distribution carries (make, patch, python3, python3-venv, python3-pip) with apt-get where it is missing, then stops unless the tools that only the machine image carries are present: signoff, ngspice 45, Icarus Verilog with its vvp, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD with the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow), and the IHP SG13G2 kit under PDK_ROOT with its KLayout DRC deck. It then builds with `make -j 4 all`, so that the sequencer's flow runs beside the Python environment and the layout, and runs `make test`. The klayout and psutil packages come from PyPI into build/venv, for the layout script and the kit's PCells, and scikit-rf writes the Touchstone files. simmer/README.md says why the raw files are read by the project's own reader rather than spicelib.

On the 8-core machine, .ci/run took 961 s of wall time on a clean clone of commit bb18410 with an empty HOME, against a limit of 20 minutes. The time is bound by CPU: ten runs of the wake bench's decks, in the wake and model benches, and six supply runs of about three and a half CPU minutes each. Before the held copy had a deck of its own, the runs of commits 5cbb695, e71dba1 and aa17897 took 1143, 1097 and 1158 s, and the run of 77a2e75, with the supply bench at a 0.1 ns step, took 1219 s.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | the datasheet, generated by doc/datasheet.py from doc/datasheet_template.md and a whole sign-off run |
| doc/design_review.rst | the review's failing cases, their fixes and the runs that cover them |
| doc/crossings.md | the crossings of the ranges, and the wake-up with fast charge on and off |
| doc/lna_core_layout.png | the drawn core |
| doc/notes/ | one note for each design failure met, with its cause and fix |
| simmer/README.md | the measurement code and its rules |
| sizing/README.md | the particle swarm, its cost and its recorded run |
| layout/README.md | the layout script and the project's own rule script |
