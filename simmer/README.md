# simmer

simmer is the measurement code of the simmer-wake benches. It reads the raw files that ngspice writes and reduces them to the figures that are held against the specification. It needs Python 3.11, numpy and scikit-rf at run time, the last for the Touchstone file only. The tests in tests/ also use pytest and ngspice.

## Commands

Each command prints its figures as lines of the form `name = value`. When a figure cannot be made, the command prints the reason on stderr after its own name, prints no figure at all and exits with status 1.

| Command | Reads | Prints |
|---|---|---|
| `python3 -m simmer.sparam FOLDER [--source-amplitude V]` | FOLDER/port1.raw and FOLDER/port2.raw, vectors frequency, v(port1), v(port2) | s21_min_db, s11_max_db, k_min, delta_max, and writes FOLDER/simmer_wake.s2p |
| `python3 -m simmer.noise FOLDER` | FOLDER/noise.raw, vectors frequency, inoise_spectrum | nf_db |
| `python3 -m simmer.wake MEASURED.raw REFERENCE.raw --vdd V --incident-amplitude A` | both runs, vectors time, v(rfout), v(en), v(ready), v(fc), v(gate), v(casc) | wake_us, gain_db, gate_error_mv, casc_error_mv, ready_after_us, ready_margin_us |
| `python3 -m simmer.iip3 FOLDER [--tone-dbm P]` | FOLDER/iip3.raw, vectors time, v(source), v(port2) | iip3_dbm (the worse side), iip3_lower_dbm, iip3_upper_dbm, the output powers of both tones and both third-order products, floor_dbm |
| `python3 -m simmer.wake_bench run --incident-amplitude A [--catch] [--set NAME=VALUE ...]` | runs benches/wake_small_signal.sp, a short run of benches/wake.sp that finds the detector's later trip, then benches/wake.sp and benches/wake_held.sp side by side with en placed so that the later trip just misses a clock edge (`--catch`: just catches one), at the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD), with each named .param or .csparam set anew in every wake deck that holds it (fc_cycles, reference_delay, stop_time, held_stop_time; enable_time places en by hand), then measures; `--fast-charge-off` requires fc to stay low after en and leaves out the bias errors at its fall | the wake figures, wake_from_reference_us, small_signal_gain_db and trip_to_edge_ns |
| `python3 -m simmer.wake_bench measure FOLDER --vdd V --incident-amplitude A` | FOLDER/wake.raw (the woken copy), FOLDER/wake_held.raw (the held copy) and FOLDER/small_signal.raw | the same |
| `python3 -m simmer.bias_reference bias` | a short run of benches/bias.sp that finds the detector's later trip, then the bench with en placed so that the trip just catches a clock edge, at the corner and sample that signoff gives | the bias bench's figures and trip_to_edge_ns |
| `python3 -m simmer.bias_reference cases` | the same for each reference case, each in a folder and an ngspice of its own, two at once: the reference at en, a step 0.5 us after en, a linear rise and a first-order rise at the datasheet's limits, a linear rise over 1 us, and a step to 80% of its value | late_, linear_, first_order_, long_ and low_ ready_ns, gate_mv and casc_mv, the errors at ready against the reference-at-en run's settled values (the low reference against its own), and each case's trip_to_edge_ns |
| `python3 -m simmer.bias_reference sweep --shape linear|first_order --lengths T1,T2,...` | the same for one shape of rise over each length | the errors at ready of each length |
| `python3 -m simmer.model_bench envelope [--fc-cycles N]` | runs benches/model_blocks.sp and benches/model_bias.sp at the corner that signoff gives, fits the envelope model and writes $SIGNOFF_DIR/model_parameters.json | wake_us, ready_us, wake_late_us, wake_off_us, gain_db, gain_min_db, nf_db, s11_max_db, mismatch_loss_max_db, all from the model |
| `python3 -m simmer.model_bench compare [--fc-cycles N]` | the same block runs and fit, then the wake bench's two decks | wake_error_us, model_wake_us, transistor_wake_us, model_cpu_s, transistor_cpu_s, speed_ratio |
| `python3 -m simmer.model figures PARAMETERS` | a parameter file | the model's own figures, as the envelope bench prints them |
| `python3 -m simmer.model listen PARAMETERS --interval S --window S [--count N] [--seed N]` | a parameter file | for fast charge on and off: energy_per_window_nj, mean_current_ua, waking_share, wake_mean_us, wake_longest_us |

The wake command takes `--frequency` (default 2.44e9) and renames any vector with `--time-vector`, `--output-vector`, `--enable-vector`, `--ready-vector`, `--fast-charge-vector`, `--gate-vector` and `--cascode-vector`.

## Raw files

`simmer.raw` reads binary and ascii raw files, real and complex, with any number of plots in one file. Vector names are matched without regard to case. `raw.load(path, names)` returns the named vectors from the one plot that holds them all, and fails when no plot or more than one plot does.

The reader never returns partial data. A file fails when it is truncated, when a header line is unknown or garbled, when the values do not fill exactly the declared number of points, when a vector is shorter than its plot or when any value is NaN or infinite. Files written with the `unpadded` flag are refused, because their short vectors cannot be told apart from missing data. The imaginary part of the scale in a complex plot is dropped, since ngspice leaves it uninitialised.

The reader is the project's own. spicelib 1.6.4 (its RawRead) agrees with it on whole binary files from ngspice, but never returns from an ascii file of more than one plot, and on binary files silently accepts a file cut inside a later plot's header (that plot is left out), a point count one short of the values, unknown and garbled header lines, the `unpadded` flag and NaN or infinite values. With all the checks above kept around it, it would only read the binary values, so it is not used.

## S-parameters

The bench runs .ac twice. In run j, port j is driven through 50 ohm by an ac source of amplitude vs and the other port is terminated in 50 ohm. From the port node voltages of each run,

| Entry | Value |
|---|---|
| S_ij, i ≠ j | 2 V_i / vs |
| S_jj | 2 V_j / vs − 1 |
| Rollett k | (1 − \|S11\|² − \|S22\|² + \|Δ\|²) / (2 \|S12 S21\|), with Δ = S11 S22 − S12 S21 |

s21_min_db and s11_max_db are taken over 2.400 to 2.4835 GHz, and k_min and delta_max over 0.1 to 10 GHz. Each uses every point inside its span and the values interpolated linearly at both edges (in dB for S21 and S11). The sweep must reach both edges of each span. The Touchstone file is written by scikit-rf, in version 1.0 with the frequency in Hz, and holds S11, S21, S12 and S22 in real and imaginary parts against 50 ohm to 13 significant digits. Importing scikit-rf adds about 0.1 s to each run of the command.

## Noise figure

The noise figure is F = inoise² / (4 k · 290 K · 50 ohm) at the point closest to 2.44 GHz, which must lie within 1 MHz. inoise is the input-referred density that ngspice reports, so the source resistor must be noisy and held at 290 K. A factor below 1 is refused.

Note that ngspice-45 adds tnom to an instance `temp=` when it computes a resistor's thermal noise. A source resistor given `temp=16.85` therefore makes noise at 317 K, which reads about 0.2 dB high at an NF of 3 dB. The noise bench gives its source resistor `temp=-10.15`, and the test deck tests/cases/pad_noise_hot.cir holds that form to 290 K in an 85 C circuit.

## Wake-up

The envelope is the amplitude of v(rfout) in each whole period of the tone, counted from the start of the run. Each period is resampled onto 64 uniform points, and its amplitude is half its peak-to-peak value. Levels of en, ready and fc are read at vdd/2.

| Rule | Value |
|---|---|
| Reference number | mean envelope of the reference run over its last 50 periods |
| Reference drift | largest departure of the 50-period running mean from the reference number over the last 0.5 us, below 0.1 dB |
| Reference en | high over the span used |
| Window | ±1 dB around the reference number |
| Measured run | en low at the start, rising once, at least 1.6 us of run after en rises |
| End of run | every period within the last 100 ns inside the window |
| wake_us | from en rising to the last entry of the envelope into the window, interpolated between periods |
| ready | low when en rises, rising once |
| ready_after_us | from en rising to ready rising |
| ready_margin_us | from the last entry to ready rising, negative when ready comes first |
| reference arrival | where the run records the reference current, its first crossing of half its value over the run's last 1%; the run then lasts 1.6 us past the later of en and the arrival |
| wake_from_reference_us | from the reference's arrival to the last entry |
| gain_db | 20 log10 (reference number / incident amplitude) |
| gate_error_mv, casc_error_mv | node voltage at the fall of fc minus its value at the end of the reference run; not given with fast charge off, where fc must stay low after en |

Because gate and casc carry the RF tone, each of their values is the mean over one period of it, centred on the fall of fc or ending at the end of the reference run. A run that breaks any rule gives no figure. A slow settling tail common to both runs is caught by the drift rule when the reference run is short, and by the end-of-run rule when it is long.

## Tests

`python3 -m pytest -q tests` runs the cases. The tests marked `ngspice` run `ngspice -b` on the decks in tests/cases/ and fail when ngspice is missing.

| Case | File |
|---|---|
| Binary and ascii files from ngspice against the circuit, truncated and garbled files, NaN values, point counts that do not match | test_raw.py |
| Resistive tee of hand-computed k in both port orders through ngspice, a transistor model against scikit-rf, Touchstone read by scikit-rf, worst values at either end of each span | test_sparam.py |
| Pi pads of known loss by nodal analysis, the 6 dB pad deck in ngspice within 0.05 dB, the closest-point rule | test_noise.py |
| Settling that leaves and re-enters the window (below and above), a slow tail common to both runs, an envelope that leaves at the end, ready before and after the last entry, a reference arriving late, on from the start or never, bias errors of both signs, runs with fast charge off | test_wake.py |
| A known log's last printed values, a missing or garbled value, the errors of each reference case against the settled run in both directions, the low reference against its own run | test_bias_reference.py |
| The later of the two trips in either order, ref_ok standing in without a second trip, en placed to catch or miss an edge and the run that follows, a trip on the wrong side or behind an edge the chip did not pass, missing vectors, SPICE numbers | test_phase.py |
| The wake bench's gain agreement, a missing small-signal file, the deck settings given once, never or twice | test_wake_bench.py |
| A first-order settling of known time constant and its 1 dB time, fast charge off and the release path, gain against bias of either sign, the first edge that the chip's gate passes, the sequence with the reference at en, late, within the detector's delay of an edge and below the minimum count, the noise power of a known NF and its seed, the mismatch loss of a known S11, listen charge from known currents, the settling fit against two known time constants, garbled, missing and truncated parameter files | test_model.py |
| The swarm on analytic minima, the cost's shortfalls of either sense and sign, failed evaluations, the position writer | test_swarm.py (the sizing package) |
| LU.b and wide-line spacing cases in both drawing orders, missing files, layers and netlists | test_rules.py (layout/rules.py) |

## Wake bench

The wake bench runs two copies of the circuit, each in a deck of its own and both at once: one woken by en, 1.25 us long (benches/wake.sp), and one held at its operating point with en and bias_en high and fc low, 0.3 us long, with no sequencer (benches/wake_held.sp). Both take their clock, reset, en and counts from benches/sequencer_stimulus.inc, and the woken copy's clock passes the chip's latch clock gate (benches/chip_clock.inc), which clock_request opens. simmer.phase places en from a short run of the woken deck: the detector's later trip lands 0.5 ns after a rising edge at the sequencer's clk pin, so the reference's synchroniser loses that edge and ready comes latest; with --catch it lands 0.5 ns before one, and ready comes earliest. The woken deck runs the Icarus image of one sequencer (rtl/wake_seq_cosim.sv). The woken copy's reference arrives reference_delay after en (0 in the wake bench, 0.5 us in the wake_late bench, which sets stop_time to 1.75 us), and the run must go on 1.1 us past en or the reference, whichever is later. The held copy is the reference run of the rules above, and its drift is taken over its last 0.2 us. gain_db is given only when it lies within 1 dB of small_signal_gain_db, the .ac gain of a third copy biased by static enables as in the S-parameter bench, which runs in a deck of its own because d_cosim can't restart its image for a second analysis. Every command bench of simmer prints simulation_cpu_minutes, the CPU time of its ngspice runs.

The bias and bias_reference benches place en in the same way, with the trip just catching an edge: the reference is then qualified earliest, with the shortest gap between the two trips, so the bias is least settled at ready. The bias_reference bench runs each reference case in an ngspice of its own, since two copies of the circuit in one deck left no operating point (doc/notes/bias_bench_copies.md).

`simmer.deck` builds each deck from the corner's header, the cells that signoff gives and the bench's own lines, with the kit's model lines and the bench's own `.param vdd` left out. It links the Icarus image into the run folder and fails on any error, time-out or non-zero exit of ngspice.

## Envelope model

simmer.model carries what the receiver sees of the amplifier, as a complex envelope at the tone. Its parameters come from block runs at the corner, through the corner's header and netlist (with the extracted core), and the full wake transient is never an input to the fit.

| Behaviour | Equation | Parameters, from |
|---|---|---|
| gain | y = G(f) a, with a the incident wave and G = v(rfout)/a into the mixer load | G at 18 points from 2.400 to 2.4835 GHz, .ac |
| input match | b = S11 a; mismatch loss = −10 log10(1 − \|S11\|²) | S11 at the same points, into the mixer load alone |
| noise | n, complex Gaussian of a fixed seed, with E\|n\|²/(2 R0) = (F − 1) k T0 B | F at 2.44 GHz, .noise with the source at 290 K |
| sequence | bias_en on the second edge of clk and en at or after en; the reference's first stage on the first edge after ref_ok, which comes the detector's delay after the later of en and the reference; fc on the edge after both bias_en and the reference's hold; ready as the RTL counts it | the wake deck's clock (31.25 ns, first edge 16.125 ns) and en (108.875 ns); the counts from the defaults of rtl/wake_seq.sv; the detector's delay from the bias transient |
| gate and casc | error e(t) = e0 during a dead time, then A1 exp(−t/τ1) + A2 exp(−t/τ2), on three paths: from one clock period before fc through fc, after its fall, and with fast charge off | fitted to the bias-only transients from power-down, 4 us each, fc on (rising one period after bias_en, as with the reference at en) and off |
| gain against bias | ΔG(dB) = Lgate(Vgate) + Lcasc(Vcasc) | two sweeps of .op and .ac: the replica feed's multiplier moves the gate alone, the always-on cascode leg's multiplier moves casc, and the gate's share of the latter is taken out |
| wake-up | the envelope \|G\| a 10^(ΔG/20) at the centre of each tone period, with the wake bench's rules (the window, the last entry and the last 100 ns) | as above |
| supply | charge of a window = Ion (wake-up + window) + Q + Ioff (interval − on-time) | Ioff before en, Ion at the end of the run, Q the excess charge after bias_en, each from the bias transients |

The settling fit takes its two time constants from a grid of 240 from 0.2 ns to 10 us, at least a ratio of 1.5 apart, and the amplitudes by least squares weighted by 1/(\|e\| + 1 mV), so the tail near the window counts as much as the start. The dead time ends where the error first falls below 90% of its power-down value. A node whose two runs end more than 2 mV apart has not settled, and the bench gives no figure.

The model's wake-up uses the fc count that the parameters were fitted at (2 in the benches), or none. fc rises with en, so each node holds its power-down level until both en and the reference are there and then follows its fast path to the release, which the sequence times from the first clock edge that the chip's gate passes (the first rising edge 2 ns or more after en), the two synchronisers and the count; with fast charge off the nodes follow their slow path from the same instant. The reference is taken as a step at its arrival, and the detector's delay is that of its later trip. With en asynchronous to the clock, the listen command draws each window's phase from a seeded generator. The parameter file is refused when it is not JSON, or when any parameter is missing, not a finite number, or of the wrong length or order.

## Third-order intercept

The iip3 bench drives two tones at 2.44 and 2.45 GHz, each of the given available power, and writes the source and output port voltages. The record is resampled by cubic interpolation, and the last whole periods of the 10 MHz beat after 20 ns, at least two of them, are taken through a DFT with a Hann taper, so every tone falls on a bin. The source must offer the given power within 0.05 dB. Each third-order product (2.43 and 2.46 GHz) must lie 30 dB above the numerical floor, taken from the bins of products of 11th order or higher. IIP3 on each side is P_in + (P_fund - P_im3)/2, and iip3_dbm is the worse side.
