# simmer-wake

simmer-wake is a 2.4 GHz low-noise amplifier IP in IHP SG13G2 for the duty-cycled IEEE 802.15.4 receiver of a wireless sensor chip. It is an inductively degenerated cascode whose input gate is biased through a 100 kOhm rppd resistor behind the coupling capacitor, so the resistor adds almost no noise. It wakes from power-down to within 1 dB of its gain in well under 1 us. For a counted number of 32 MHz cycles after enable, a fast-charge transmission gate ties the input gate to the replica's diode node and a second one shorts the cascode bias filter, while four more copies of the cascode bias leg run, so casc leads and both nodes settle in tens of nanoseconds. Both switches then open, and the settled nodes need no current through the resistor or the filter.

```
 50 ohm ─ Lg ─ pad ─ rfin ─ Cc ─ gate ─ M1 ─ src ─ Ls ─ vss
                                  │      │
                   diode ── Rb ───┤      M2 (gate: casc) ─ rfout ─┬─ Ld ∥ Rload ─ vdd
                   diode ── S1 ───┘                                └─ 150 fF mixer
 iref ─ NMOS diode ─ PMOS mirror ─┬─ 100 uA ─ M3, M4 replica ─ diode
                                  └─ 20 uA (x5 during fc) ─ cascode bias leg ─ Rf ─ casc ─ Cbyp
                                                                   S2 shorts Rf during fc
 clk, en, rst_n, fc_cycles[3:0] ─ wake_seq ─ bias_en, fc ─ kit buffers ─ switches; ready
```

Iref enters an NMOS diode and is copied by a PMOS mirror into the replica's diode node and into the cascode bias legs. The plan fed the replica from Iref directly, but the cascode bias needs its own copy of Iref before the replica can sink any current, so both take a copy.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_stage | blocks/lna_stage.sp | M1 and M2, 160 um at 0.13 um in 40 fingers, Cc 2 pF cap_cmim, Rb 100 kOhm rppd |
| lna_mirror | blocks/lna_mirror.sp | M3 and M4, one 4 um finger each (1/40), wide-swing |
| lna_fastcharge | blocks/lna_fastcharge.sp | S1 and S2, transmission gates of 2 um devices |
| lna_core | blocks/lna_core.sp | the three above, with estimated wire loads |
| lna_cascbias | blocks/lna_cascbias.sp | Iref input and PMOS mirror, five cascode bias legs (four switched by fc), Rf 20 kOhm, Cbyp 2.5 pF |
| lna_pdswitch | blocks/lna_pdswitch.sp | pull-downs on gate, diode and casc, pull-up of the PMOS mirror gate |
| simmer_wake | blocks/simmer_wake.sp | the top, with kit buffers and inverters to the switch gates and Rload of 750 Ohm |
| wake_seq | rtl/wake_seq.sv | the sequencer |

Lg (11.2 nH), Ls (0.3 nH) and Ld (14 nH) are lumped coils with Q = 10 at 2.44 GHz in the benches (benches/fixture.inc), outside the IP.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | in | RF input after Lg and the pad |
| src | inout | M1 source, to Ls |
| rfout | out | cascode drain, to Ld, Rload and the mixer |
| iref | in | 100 uA reference, off in power-down |
| bias_en_logic, fc_logic | in | the sequencer's bias_en and fc, through kit buffers inside simmer_wake |
| en, rst_n, clk, fc_cycles[3:0], ready | in, out | the sequencer's ports (rtl/wake_seq.sv) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

RESULTS_TABLE

## Use

Two commands do all set-up (a Python environment in build/venv with the packages in requirements.txt, the Icarus image and the gate netlist of the sequencer):

| Command | What it does |
|---|---|
| `make typical` | runs every bench at the typical corner and prints its figures |
| `make test` | runs the tests of the measurement code, then `signoff run signoff/simmer_wake.toml` whole |

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45, Icarus Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. Items still open stand in signoff/pending with their reasons, and CI prints that list. .ci/run runs `make test`.

CI_TIME

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | the review's failing cases, their fixes and the runs that cover them |
| doc/wake_ss_cold.md | the wake bench at the corners other than typical, run by hand |
| doc/notes/ | one note for each design failure met, with its cause and fix |
| simmer/README.md | the measurement code and its rules |
