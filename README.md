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
| wake_seq | rtl/wake_seq.sv | the sequencer |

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

## Results

Every figure below comes from the `signoff run` of both configurations that .ci/run made on a clean clone of commit 539b16b on 2026-12-24, with an empty HOME, unless its row names another run. In every bench the core (lna_core) is the netlist that Magic extracted from the drawn layout, with capacitance only, and the other blocks (lna_cascbias, lna_pdswitch, the kit's buffers and the sequencer's cells) are their schematics. The cells.spice of each run holds lna_core "extracted by Magic", and signoff names the other blocks as simulated from SPICE with no layout. signoff's own table still calls each row "met on the schematic", which for a configuration of kind models it writes whenever any block is a schematic. The five corners are tt (1.20 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C) and ff_cold and ff_hot (1.32 V, -40 and 85 C). `signoff run signoff/lna_core.toml` ended in SIGNOFF PASS and `signoff run signoff/simmer_wake.toml` in SIGNOFF OPEN, with only the rows of the model, the sequencer's bench and its flow open.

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
| Settled gain into the mixer load | at least 10 dB | 31.81 dB | 31.02 dB | ff_hot | extracted core |
| Power-down current at 85 C, clock running | at most 2 uA | 0.200 uA | 0.992 uA | ff_hot | extracted core, gate-level sequencer |
| Power, reference included | at most 8 mW | 3.89 mW | | tt only | extracted core, gate-level sequencer |
| NF, stretch | at most 3 dB | 2.23 dB | | tt only | extracted core |
| IIP3, stretch | at least -10 dBm | -5.01 dBm | | tt only | extracted core |
| Headroom of M1, M2, M3, M4 (project rows) | at least 50 mV | 78.5, 705, 85.8, 150 mV | 66.3, 581, 60.6, 51.9 mV | ff_hot, ss_hot, ff_hot, ff_hot | extracted core |
| Headroom of the PMOS copies, leg and feed (project rows) | at least 50 mV | 231, 484 mV | 67.0, 314 mV | ss_hot, ss_cold | extracted core |
| M1 current over twenty times the replica's, 20 mismatch samples (project row) | 0.85 to 1.15 | | 0.895 to 1.034 | tt | extracted core |
| Gate settling within 2 mV after en, 20 mismatch samples (project row) | at most 250 ns | | 91 to 104 ns | tt | extracted core |
| LU.b and wide-line spacing, the project's own script (lna_core.toml) | none | 0 and 0 | | | drawn core |
| DRC in the kit's deck, and LVS (lna_core.toml) | no error, a match | 0 errors, match | | | drawn core |

The wake bench at each corner, with fc_cycles of 8. The errors are the gate and casc voltages at the fall of fc against the held-high copy's settled values.

| Corner | wake_us | gain_db | small-signal gain, dB | gate_error_mv | casc_error_mv | ready after en, us |
|---|---|---|---|---|---|---|
| tt | 0.085 | 31.81 | 32.02 | -0.54 | -0.10 | 0.418 |
| ss_cold | 0.082 | 32.71 | 32.93 | -0.40 | -0.55 | 0.418 |
| ss_hot | 0.082 | 31.64 | 31.85 | -0.76 | -0.18 | 0.418 |
| ff_hot | 0.072 | 31.02 | 31.22 | -0.74 | -0.70 | 0.418 |
| ff_cold | 0.076 | 32.03 | 32.24 | -0.58 | -0.50 | 0.418 |

The greatest supply current averaged over one clock period from en to the settled window (peak_supply_ma), from `signoff sim signoff/simmer_wake.toml supply --corner tt,ss_cold,ss_hot,ff_hot,ff_cold` on commit 539b16b, each corner at its own temperature: 3.35 mA at tt, 3.50 mA at ss_cold, 3.11 mA at ss_hot, 3.62 mA at ff_hot and 3.64 mA at ff_cold, against settled currents of 3.24, 2.92, 3.01, 3.50 and 3.51 mA. The peak is 1.2 times the settled current at ss_cold, where the gate overshoots during fast charge, and within 5% of it elsewhere. It has no limit.

The drawn core (doc/lna_core_layout.png) covers 4362 um2 (lna_core.area_um2). Lg, Ls and Ld were not retuned for the extracted core, which read S21 about 1 dB below the schematic at tt while every row kept its margin. The power-down current at ff_hot is 0.99 uA, against 0.84 uA before the PMOS mirror was widened for headroom. The crossings of the ranges and fast charge on against off are in doc/crossings.md, and the swarm's run in sizing/README.md.

## Use

Two commands do all set-up (a Python environment in build/venv with the packages in requirements.txt, the Icarus image and the gate netlist of the sequencer, and the core's GDS in build/layout):

| Command | What it does |
|---|---|
| `make typical` | runs every bench at the typical corner and prints its figures |
| `make test` | runs the tests of the measurement code and the layout rule script, then `signoff run` whole on signoff/lna_core.toml and on signoff/simmer_wake.toml |

Longer runs stay outside CI, and their results are recorded in the documents below:

| Command | What it does |
|---|---|
| `make size` | the particle swarm, 16 particles by 12 iterations, into sizing/record.json |
| `make wake-compare` | the wake bench with fast charge on and off, at tt and ss_cold |
| `make crossings` | each block's shortest benches at the crossings of the specification's ranges |
| `make layout-png` | the picture of the drawn core in doc/lna_core_layout.png |

The project needs `signoff`, the sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. Items still open stand in signoff/pending with their reasons, and CI prints that list. .ci/run installs what the distribution carries (make, patch, python3, python3-venv, python3-pip) with apt-get where it is missing, then stops unless the tools that only the machine image carries are present: signoff, ngspice 45, Icarus Verilog with its vvp, Yosys with read_slang, Magic, Netgen, KLayout, and the IHP SG13G2 kit under PDK_ROOT. It then runs `make test`. The klayout and psutil packages come from PyPI into build/venv, for the layout script and the kit's PCells.

On the 8-core machine, .ci/run took 499 s of wall time on a clean clone of commit 539b16b with an empty HOME, against a limit of 15 minutes.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | the review's failing cases, their fixes and the runs that cover them |
| doc/crossings.md | the crossings of the ranges, and the wake-up with fast charge on and off |
| doc/lna_core_layout.png | the drawn core |
| doc/notes/ | one note for each design failure met, with its cause and fix |
| simmer/README.md | the measurement code and its rules |
| sizing/README.md | the particle swarm, its cost and its recorded run |
| layout/README.md | the layout script and the project's own rule script |
