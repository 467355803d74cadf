# simmer-wake

simmer-wake is a 2.4 GHz low-noise amplifier IP in IHP SG13G2 for the duty-cycled IEEE 802.15.4 receiver of a wireless sensor chip. It is an inductively degenerated cascode whose input gate is biased through a 130 kOhm rppd resistor behind the coupling capacitor, so the resistor adds almost no noise. It wakes from power-down to within 1 dB of its gain in well under 1 us. From en until a counted number of 32 MHz cycles after the reference is seen, a fast-charge transmission gate ties the input gate to the replica's diode node through 5 kOhm, and a second one shorts the cascode bias filter, while four more copies of the cascode bias leg at half its scale run, so casc leads and both nodes follow the reference as it arrives. Both switches then open, and the settled nodes need no current through the resistor or the filter.

The reference current may arrive after enable and may still be rising. A reference detector trips twice, at ref_ok (39 to 51% of the reference over the corners) and at ref_high (1.27 to 1.33 times that current). The sequencer wake_seq raises bias_en and fc with en, without the clock, and counts fast charge out once the reference is qualified: at once when the two synchronised trips come within one cycle, and otherwise after 16 cycles for each cycle between them. It raises ready one cycle after fast charge ends, within 0.25 us of en for a reference at en. Its output clock_request is high from en until ready, so the chip can stop the clock at its source while the receiver listens. The datasheet (doc/datasheet.md) is the reference for a user of the IP.

```
 50 ohm ─ Lg ─ pad ─ rfin ─ Cc ─ gate ─ M1 ─ src ─ Ls ─ vss
                                  │      │
                   diode ── Rb ───┤      M2 (gate: casc) ─ rfout ─┬─ Ld ∥ Rload ─ vdd
        diode ── S1 ── 5 kOhm ────┘                                └─ 150 fF mixer
 iref ─ NMOS diode ─ cut ─ PMOS mirror ─┬─ Iref ─ M3, M4 replica ─ diode
            │                           └─ Iref/2.5 (x3 during fc) ─ cascode bias leg ─ Rf ─ casc ─ Cbyp
            └─ copy/10 ─ cut (en) ─ tapped rppd load ─ two comparators ─ ref_ok, ref_high      S2 shorts Rf during fc
 clk ─ and2 (en) ─ lgcp (not ready) ─ wake_seq (en, ref_ok, ref_high, rst_n, fc_cycles[3:0]) ─ bias_en, fc ─ kit buffers ─ switches; ready, clock_request
```

## Results

The table gives each row's worst figure over the corners, with where it was taken, from the CI run of a clean clone of commit 0314e68 with an empty HOME (`.ci/run`, build/signoff/simmer_wake/spec/values.csv), which ended in SIGNOFF PASS for signoff/simmer_wake.toml and signoff/lna_core.toml and 429 passed pytest cases. In every bench the core (lna_core) is the netlist that Magic extracted from the drawn layout, with capacitance only, and the other analog blocks (lna_cascbias, lna_pdswitch, lna_reference_detector), the kit's buffers and the sequencer's cells are schematics. The sequencer is its RTL in d_cosim, or its routed netlist in the supply bench. The five corners are tt (1.20 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C) and ff_hot and ff_cold (1.32 V, 85 and -40 C). doc/datasheet.md holds the rest, with the plots.

| Row | Limit | Worst figure | Bench |
|---|---|---|---|
| S21 across 2.400 to 2.4835 GHz | at least 10 dB | 11.49 dB at ss_hot | sparam |
| S11 across the band | at most -8 dB | -12.63 dB at ff_cold | sparam |
| Rollett k, 0.1 to 10 GHz | above 1 | 2.95 at ss_hot | sparam |
| NF at 2.44 GHz | at most 4.5 dB | 2.76 dB at ff_hot | noise |
| Wake-up, sequencer co-simulated, en placed for the latest ready (and project row) | at most 1 us (project 0.1 us) | 0.051 us at ss_cold | wake |
| Ready after en, the chip's gate opened by clock_request (project row) | at most 0.25 us | 0.164 us at ss_cold | wake |
| Ready after the envelope's last entry into the window (project row) | at least 0 | 0.113 us at ss_cold | wake |
| Wake-up from a reference 0.5 us after en (project row) | at most 0.1 us | 0.049 us at ss_cold | wake_late |
| Gate and casc at ready, reference at en (project rows) | within 10 and 20 mV | 4.16 and 0.72 mV at ss_cold | bias |
| Gate and casc at ready, linear rise over 0.15 us (project rows) | within 10 and 20 mV | -1.35 mV at ss_hot, 1.14 mV at ss_cold | bias_reference |
| Gate and casc at ready, first-order rise of 40 ns (project rows) | within 10 and 20 mV | -3.72 and -13.27 mV at ff_hot | bias_reference |
| Gate and casc at ready, linear rise over 1 us (project rows) | within 10 and 20 mV | -0.90 mV at ss_cold, 1.62 mV at ss_hot | bias_reference |
| Gate and casc at ready, reference at 80% (project rows, ss_cold) | within 10 and 20 mV | 7.52 and -0.74 mV | bias_reference |
| Detector's later trip on a step (project row) | at most 10 ns | 6.34 ns at ss_cold | reference_detector |
| Detector's second trip (project row) | at most 80% | 66.2% at ff_cold | reference_detector |
| Power-down current at 85 C, clock running | at most 2 uA | 1.978 uA at ff_hot | supply |
| Power-down current with the reference on, over the iref port's (project row) | at most 2 uA | 1.998 uA at ff_hot | supply |
| In-band clock line after ready, the chip gating its clock (project row) | at most -130 dBm | -230.6 dBm at tt (the run resolves -202.0 dBm); -109.1 dBm with the clock kept running | supply |
| Clock pulses at clk after clock_request falls, flip-flop clock edges after ready (project rows) | none | 0 and 0 | supply |
| Power, reference included | at most 8 mW | 3.76 mW at tt | supply |
| Envelope model against the transistors, wake-up difference | at most 0.15 us | 0.0096 us at ss_cold | model |
| Sequencer testbench failures and reset test unknown outputs, RTL and routed netlist | none | 0 and 0 | logic |
| Sequencer setup and hold slack, 5% derate | at least 0 ns | 0.455 ns (slow), 0.120 ns (fast) | flow |

The power-down current at ff and 85 C is the thinnest margin: of its 1.98 uA, the routed sequencer's 242 cells draw 1.63 uA (supply bench at ff_hot, `signoff sim signoff/simmer_wake.toml supply --corner ff_hot`). Two items stand open in signoff/pending with their reasons. The project's own headroom margins miss at two crossings of the ranges outside CI (doc/crossings.md). The fast-charge branch's cost in NF (0.38 dB at tt on the extracted core) has no row yet, and its fix, the charge resistor on S1's diode side with a narrower S1, is not built. The reference must rise within 0.15 us (linear) or with a time constant of at most 40 ns, or slowly enough that its two trips come two or more cycles apart; rises between the two read as a step and leave the bias short at ready (doc/notes/reference_ramp.md).

## Use

Two commands do all set-up (a Python environment in build/venv with the packages in requirements.txt, the Icarus image of the sequencer, its pass through the stock flow in build/flow with the routed netlist in SPICE, and the core's GDS in build/layout):

| Command | What it does |
|---|---|
| `make typical` | runs every bench at the typical corner and prints its figures |
| `make test` | runs the pytest cases (measurement code, model, layout rule script, datasheet) and `signoff run` whole on signoff/lna_core.toml beside `signoff run` whole on signoff/simmer_wake.toml |

Longer runs stay outside CI, and their results are recorded in the documents below:

| Command | What it does |
|---|---|
| `make size` | the particle swarm, 16 particles by 12 iterations, into sizing/record.json |
| `make wake-compare` | the wake bench with fast charge on and off, at tt and ss_cold |
| `make -j 2 wake-counts` | the wake bench for every fc_cycles from 1 to 15 with en placed as in CI, and at four times of en set by hand, at tt and ss_cold |
| `make supply-line` | the supply bench's full transient at a 20 ps step at tt, which reads the in-band line at rfout directly |
| `make crossings` | each block's shortest benches at the crossings of the specification's ranges |
| `make reference-limits` | the bias_reference bench over rise times in both shapes at sf_hot and ff_hot, from which the datasheet's limits on the reference's rise come |
| `make layout-png` | the picture of the drawn core in doc/lna_core_layout.png |
| `make listen` | the envelope model fitted at tt, then 10,000 listen windows with fast charge on and off (LISTEN_INTERVAL, LISTEN_WINDOW and LISTEN_COUNT set them) |
| `make datasheet` | doc/datasheet.md, its plots and the table under Results above, from the runs that `make test`, `make wake-compare`, `make wake-counts` and `make reference-limits` leave in build/ (DATASHEET_OPTIONS passes other runs and their commits) |
| `make logic-bench` | the sequencer's testbench and reset test alone, into build/logic/bench |

The project needs `signoff`, the sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. Items still open stand in signoff/pending with their reasons, and CI prints that list. .ci/run installs what the distribution carries (make, patch, python3, python3-venv, python3-pip) with apt-get where it is missing, then stops unless the tools that only the machine image carries are present: signoff, ngspice 45, Icarus Verilog with its vvp, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD with the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow), and the IHP SG13G2 kit under PDK_ROOT with its KLayout DRC deck. It then builds with `make -j 4 all`, so that the sequencer's flow runs beside the Python environment and the layout, and runs `make test`. The klayout and psutil packages come from PyPI into build/venv, for the layout script and the kit's PCells, and scikit-rf writes the Touchstone files. simmer/README.md says why the raw files are read by the project's own reader rather than spicelib.

The time of .ci/run is bound by CPU. On the 8-core machine it took 3137 s of wall time and 362 CPU minutes on a clean clone of commit 0314e68 with an empty HOME: about 4 minutes to build, 2661 s for the spec check of signoff/simmer_wake.toml, and 250 s for its faults. CI is past the 20 minutes it aims at, since the supply, bias_reference, wake, model and wake_late benches alone hold 281 CPU minutes, against the 160 that 8 cores give in 20 minutes. doc/datasheet.md gives each bench's CPU time in that run.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | the datasheet, generated by doc/datasheet.py from doc/datasheet_template.md and the runs it names |
| doc/design_review.rst | the reviews' failing cases, their fixes and the runs that cover them |
| doc/crossings.md | the crossings of the ranges, and the wake-up with fast charge on and off |
| doc/lna_core_layout.png | the drawn core |
| doc/notes/ | one note for each design failure met, with its cause and fix |
| simmer/README.md | the measurement code and its rules |
| sizing/README.md | the particle swarm, its cost and its recorded run |
| layout/README.md | the layout script and the project's own rule script |
