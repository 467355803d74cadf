# simmer-wake

simmer-wake is a 2.4 GHz low-noise amplifier IP in IHP SG13G2 for the duty-cycled IEEE 802.15.4 receiver of a wireless sensor chip. It is an inductively degenerated cascode whose input gate is biased through a 130 kOhm rppd resistor behind the coupling capacitor, so the resistor adds almost no noise. It wakes from power-down to within 1 dB of its gain in well under 1 us. From en until a counted number of 32 MHz cycles after the reference is seen, a fast-charge transmission gate (S1) ties the input gate to the replica's diode node, with 5 kOhm on its diode side, and a second one shorts the cascode bias filter, while four more copies of the cascode bias leg at half its scale run, so casc leads and both nodes follow the reference as it arrives. Both switches then open, and the settled nodes need no current through the resistor or the filter.

The reference current may arrive after enable and may still be rising. A reference detector trips twice, at ref_ok (39 to 51% of the reference over the corners) and at ref_high (1.27 to 1.33 times that current). The sequencer wake_seq raises bias_en and fc with en, without the clock, and counts fast charge out once the reference is qualified: at once when the two synchronised trips come within one cycle, and otherwise after 16 cycles for each cycle between them. It raises ready one cycle after fast charge ends, within 0.25 us of en for a reference at en. Its output clock_request is high from en until ready, so the chip can stop the clock at its source while the receiver listens. The datasheet (doc/datasheet.md) is the reference for a user of the IP.

```
 50 ohm ─ Lg ─ pad ─ rfin ─ Cc ─ gate ─ M1 ─ src ─ Ls ─ vss
                                  │      │
                   diode ── Rb ───┤      M2 (gate: casc) ─ rfout ─┬─ Ld ∥ Rload ─ vdd
        diode ── 5 kOhm ── S1 ────┘                                └─ 150 fF mixer
 iref ─ NMOS diode ─ cut ─ PMOS mirror ─┬─ Iref ─ M3, M4 replica ─ diode
            │                           └─ Iref/2.5 (x3 during fc) ─ cascode bias leg ─ Rf ─ casc ─ Cbyp
            └─ copy/10 ─ cut (en) ─ tapped rppd load ─ two comparators ─ ref_ok, ref_high      S2 shorts Rf during fc
 clk ─ and2 (en) ─ lgcp (not ready) ─ wake_seq (en, ref_ok, ref_high, rst_n, fc_cycles[3:0]) ─ bias_en, fc ─ kit buffers ─ switches; ready, clock_request
```

## Results

The generator doc/datasheet.py writes this table of the specification's rows, each with its worst figure and where it was taken, from spec/table.md of the sign-off runs build/signoff/simmer_wake (SIGNOFF PASS) and build/signoff/lna_core (SIGNOFF PASS) at commit a91903c, and doc/datasheet.md holds the project's rows and the rest.

| Row | Limit | Worst | Worst at | Source | Status |
|---|---|---|---|---|---|
| S21, least across 2.400 to 2.4835 GHz | at least 10 dB | 11.747 dB | ss_hot | lna_core extracted | met |
| S21 across the band, 20 mismatch samples at typical | at least 10 dB | 12.201 dB | tt sample 19 | lna_core extracted | met |
| Noise figure at 2.44 GHz, coil losses included | at most 4.5 dB | 2.3683 dB | ss_hot | lna_core extracted | met |
| S11, greatest across 2.400 to 2.4835 GHz | at most -8 dB | -11.169 dB | ff_cold | lna_core extracted | met |
| Rollett k, least from 0.1 to 10 GHz | at least 1 | 2.4304 | ss_hot | lna_core extracted | met |
| \|delta\|, greatest from 0.1 to 10 GHz | at most 1 | 0.90768 | ss_cold | lna_core extracted | met |
| Wake-up to within 1 dB of the settled output envelope, sequencer co-simulated | at most 1 us | 0.050021 us | ss_cold | lna_core extracted | met |
| Whole circuit: settled 2.44 GHz gain into the mixer load, every corner | at least 10 dB | 31.018 dB | ff_hot | lna_core extracted | met |
| Whole circuit: settled 2.44 GHz gain into the mixer load, typical | at least 10 dB | 31.753 dB | tt | lna_core extracted | met |
| Power-down supply current at 85 C, clock running | at most 2 uA | 1.9753 uA | ff_hot temp=85 | lna_core extracted | met |
| Power, reference included, typical 1.2 V 27 C | at most 8 mW | 3.7653 mW | tt | lna_core extracted | met |
| Envelope model against transistors: wake-up time difference | at most 0.15 us | 0.0071334 us | ss_cold | model against lna_core extracted | met |
| Sequencer self-checking bench, failed checks | at most 0 | 0 | no corner | RTL and gate netlist | met |
| Sequencer reset test in Icarus, unknown outputs | at most 0 | 0 | no corner | RTL and gate netlist | met |
| Sequencer after the stock flow: routing and DRC violations | at most 0 | 0 | no corner | routed layout | met |
| Sequencer worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 0.45484 ns | no corner | routed layout | met |
| Sequencer worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.11951 ns | no corner | routed layout | met |
| Noise figure at 2.44 GHz, stretch | at most 3 dB | 2.0216 dB | tt | lna_core extracted | met (stretch) |
| Input third-order intercept, two tones near 2.44 GHz, stretch | at least -10 dBm | -5.4403 dBm | tt | lna_core extracted | met (stretch) |
| S21 across 2.400 to 2.4835 GHz with the drawn core extracted | at least 10 dB | 11.747 dB | ss_hot | extracted layout | met |

These wake-up figures are taken with en placed for the latest ready. At other phases of en the release of fast charge can take the envelope briefly outside 1 dB (at ff_cold with the later trip just caught by a clock edge), and the wake-up then ends just after fc falls.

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

The time of .ci/run is bound by CPU. On the 8-core machine it took 3056 s of wall time and 352 CPU minutes on a clean clone of commit a91903c with an empty HOME: about 4 minutes to build, 2638 s for the spec check of signoff/simmer_wake.toml, and 184 s for its faults. CI is past the 20 minutes it aims at. The supply, bias_reference, wake, model, bias and wake_late benches alone hold 297 CPU minutes, against the 160 that 8 cores give in 20 minutes, and a transistor run takes about half as long again when eight run side by side (the wake bench read 5.7 CPU minutes at tt alone and 8.8 to 9.5 at each corner in that run). The command benches merge the extracted core's identical parallel fingers into one device with m, outside mismatch samples, which cuts the bias bench's run by a quarter with the same figures. doc/datasheet.md gives each bench's CPU time in that run.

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
