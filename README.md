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

Every figure below comes from the schematic, with estimated wire loads on the core and the kit's devices, from the `signoff run signoff/simmer_wake.toml` that .ci/run made on a clean clone of commit 71f1965 on 2026-12-23. Nothing is drawn or extracted yet, so no figure comes from a layout. The five corners are tt (1.20 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C) and ff_cold and ff_hot (1.32 V, -40 and 85 C). The rows of the model, the sequencer's bench and its flow are not built yet and stand in signoff/pending.

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| S21 across 2.400 to 2.4835 GHz | at least 10 dB | 14.77 dB | 13.91 dB | ss_cold |
| S21, 20 mismatch samples | at least 10 dB | | 14.51 dB | tt, sample 10 |
| NF at 2.44 GHz | at most 4.5 dB | 1.70 dB | 2.00 dB | ss_hot |
| S11 across the band | at most -8 dB | -11.80 dB | -10.25 dB | ss_cold |
| Rollett k, 0.1 to 10 GHz | above 1 | 2.46 | 2.26 | ff_hot |
| \|delta\|, 0.1 to 10 GHz | below 1 | 0.891 | 0.901 | ss_cold |
| Wake-up, sequencer co-simulated | at most 1 us | 0.294 us | 0.294 us | tt |
| Settled gain into the mixer load | at least 10 dB | 33.91 dB | 33.37 dB | ff_cold |
| Power-down current at 85 C, clock running | at most 2 uA | 0.159 uA | 0.842 uA | ff_hot |
| Power, reference included | at most 8 mW | 5.48 mW | | tt only |
| NF, stretch | at most 3 dB | 1.70 dB | | tt only |
| IIP3, stretch | at least -10 dBm | -8.93 dBm | | tt only |

The power-down current splits into about 0.28 uA for the amplifier and 0.56 uA for the sequencer's leakage at ff_hot (a run by hand with the sequencer on its own supply), against 0.3 uA each in the plan. The typical power-down figure is the tt corner's run at 85 C.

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
