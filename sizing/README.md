# sizing

The amplifier is sized by a particle swarm in Python with numpy that drives ngspice. Each particle is a point of the nine-element position vector. Every point is written into a copy of blocks/ and benches/, the benches are run at their corners, and the figures are reduced by the simmer measurement code to one cost. The method follows "A simulation-based optimization of low noise amplifier design using PSO algorithm": the update of its section 2, the cost of its section 3 made one-sided, and the position vector of its section 5 (table 1).

## Swarm

Particle i moves in each iteration k by

| Step | Update |
|---|---|
| velocity | v(k+1) = w v(k) + c1 r1 (p_i − x(k)) + c2 r2 (g − x(k)) |
| clamp | \|v\| ≤ 0.2 × (upper − lower), per element |
| position | x(k+1) = x(k) + v(k+1), clipped to the bounds, with the velocity of a clipped element set to zero |

p_i is the best point that particle i has met and g the best point of the swarm. r1 and r2 are drawn uniformly from 0 to 1 for every particle and element from one numpy Generator seeded by `--seed`. The weights are w = 0.7298 and c1 = c2 = 1.49618, the values equivalent to Clerc's constriction, which converge without a shrinking inertia. The first particle starts at the start point of the table below and the others at uniform random points. Finger counts are rounded to whole numbers where the point is evaluated, while the particle keeps its continuous position.

The run stops after a fixed count of iterations, and the first iteration evaluates the initial swarm, so a run makes particles × iterations evaluations. g changes only on a strictly lower cost, and ties go to the lower particle index, so a seed gives the same result with any number of workers.

## Position vector

| Element | Unit | Low | High | Start | Written into |
|---|---|---|---|---|---|
| iref | uA | 60 | 200 | 125 | `.param iref_value` in benches/fixture.inc |
| m1_fingers | fingers | 24 | 64 | 40 | xm1 in blocks/lna_stage.sp |
| m2_fingers | fingers | 24 | 64 | 40 | xm2 in blocks/lna_stage.sp |
| replica_fingers | fingers | 1 | 2 | 2 | xm3 and xm4 in blocks/lna_mirror.sp, and `.csparam mirror_ratio` in benches/bias.sp |
| ld | nH | 8 | 20 | 14 | `.param ld` in benches/fixture.inc |
| ls | nH | 0.1 | 1.0 | 0.3 | `.param ls` |
| lg | nH | 7 | 16 | 11.2 | `.param lg` |
| cbyp | pF | 1.5 | 4 | 2.5 | xcbyp in blocks/lna_cascbias.sp |
| rb | kOhm | 50 | 300 | 100 | xrb in blocks/lna_stage.sp |

A finger count keeps the finger width and length of the line it replaces (4 um at 0.13 um for M1, M2 and M3, 6 um for M4). The writer recomputes w, ng and the junction areas from the diffusion beside each finger, 0.34 um at either end of the array and 0.38 um between two fingers. Regions alternate source and drain from a source at one end, and each region's perimeter is twice its diffusion length plus twice the finger width. Rb is rppd at w = 0.5u with l = (R − 140 Ohm) / 260 Ohm × 0.5 um, the kit's typical sheet with its 70 Ohm head at each end. Cbyp is a square cap_cmim at 1.5 fF/um2. Both lengths are rounded to 0.1 um.

## Cost

The cost is the weighted sum of one-sided relative shortfalls against the targets. A min row adds weight × max(0, (target − value) / |target|) and a max row adds weight × max(0, (value − target) / |target|). Each target is the specification's limit tightened by a design margin, because the loop runs only tt and ss_cold and the schematic only. The margins and their reasons are constants in cost.py.

| Row | Figure | Corner | Limit | Margin | Target | Weight |
|---|---|---|---|---|---|---|
| s21 | s21_min_db | tt | ≥ 10 dB | 3 dB | 13 dB | 2 |
| s11 | s11_max_db | tt | ≤ −8 dB | 3 dB | −11 dB | 2 |
| nf | nf_db | tt | ≤ 4.5 dB | 1.5 dB | 3.0 dB | 1 |
| rollett_k | k_min | tt | ≥ 1 | 0.3 | 1.3 | 1 |
| rollett_delta | delta_max | tt | ≤ 1 | 0.05 | 0.95 | 1 |
| power | supply_ma × vdd | tt | ≤ 8 mW | 4 mW | 4 mW | 1 |
| gate_settle, casc_settle | gate_settle_ns, casc_settle_ns | ss_cold | ≤ 250 ns | 50 ns | 200 ns | 2 each |
| headroom_m1, m2, m3, m4, copy, feed | margin_*_mv | tt and ss_cold | ≥ 50 mV | 20 mV | 70 mV | 1 each |

The settling rows hold the bias transient inside the 250 ns fast-charge interval (8 cycles of 32 MHz). An evaluation that gives no cost (an ngspice error or time-out, a failed measurement, a missing or non-finite figure) costs 1000, far above the shortfalls of a working circuit, and its reason is kept in the record. A point that meets every target costs zero, so the swarm keeps the first such point that it meets. The S21 and S11 margins cover the corners and the extracted core, the NF target is the specification's stretch row, and the power target is half the limit, since a duty-cycled receiver pays for every milliwatt while it listens.

## Benches

benches.toml lists the decks that each evaluation runs, their corners and the figures that they give. A bench given a pending reason is not run, and its rows stand as pending in the record and add nothing to the cost. No bench is pending.

| Bench | Corners | Figures | Status |
|---|---|---|---|
| sparam | tt | s21_min_db, s11_max_db, k_min, delta_max | run |
| noise | tt | nf_db | run |
| bias | ss_cold, tt | gate_settle_ns, casc_settle_ns, m1_ratio, supply_ma, and power_mw from supply_ma | run |
| headroom | tt, ss_cold | margin_m1_mv, margin_m2_mv, margin_m3_mv, margin_m4_mv, margin_copy_mv, margin_feed_mv | run |

m1_ratio is recorded and is in no row. Each run's header holds the corner's kit lines as the sign-off runs write them (corners from signoff/simmer_wake.limits.toml, options from signoff/simmer_wake.toml), and each run folder holds a start-up file that sets num_threads=1 and loads the kit's OSDI models. simmer.deck composes and runs each deck on one thread, with a time-out of 3 minutes as a failure guard.

## Use

| Command | What it does |
|---|---|
| `make size` | the full run, 16 particles × 12 iterations, seed 1, 6 workers, into sizing/record.json |
| `python3 -m sizing run --particles P --iterations K --seed S --workers N --record FILE` | the same with other counts |

The make target comes from sizing/sizing.mk and takes SIZING_PARTICLES, SIZING_ITERATIONS, SIZING_SEED and SIZING_WORKERS. Run by hand, the command needs the Python of build/venv, and `--benches FILE` replaces the table of benches. Each worker runs one ngspice at a time in its own folder under build/sizing (`--folder` moves it), and the whole folder is emptied at the start. blocks/ and benches/ are copied once at the start, so every particle sees the same circuit however the files change during the run.

The record holds the command, seed, counts and swarm weights, the commit and changed files of the circuit with a hash of the copy that was run, the vector and its bounds, every row with its limit, margin, target, weight and status, the best cost after each iteration, the chosen point with its cost, figures, shares and written lines, and every evaluation with its point, cost, failure reason and CPU time. The chosen point is then rerun by `signoff run` at every corner and with the mismatch samples, which the loop does not do.

## Recorded run

sizing/record.json holds the run of `make size` (16 particles, 12 iterations, seed 1, 6 workers) on the schematic of commit 0ce58ca. It made 192 evaluations with none failed, in 275 s of wall time at 7.4 s of CPU each. The best cost fell from 0.538 after the first iteration to 0.0605, 0.0570 and then zero in the fifth, and stayed at zero, since the swarm keeps the first point that meets every target.

| Element | Chosen | Written into the blocks | Why it differs |
|---|---|---|---|
| iref | 124.8 uA | 125 uA | rounded |
| m1_fingers | 41 | 40 | M1 and M2 are drawn as two equal rows around the replicas, with an even count split in halves |
| m2_fingers | 38 | 40 | as above |
| replica_fingers | 2 | 2 | |
| ld | 15.31 nH | 15.3 nH | rounded |
| ls | 0.343 nH | 0.34 nH | rounded |
| lg | 12.47 nH | 12.5 nH | rounded |
| cbyp | 2.435 pF | 2.4 pF (40 um square) | rounded to a whole um |
| rb | 130.3 kOhm | 130 kOhm (250 um) | 250 um splits into eight 31.25 um segments on the drawing grid |

The chosen point's figures in the record (schematic, before rounding) are S21 of 13.42 dB, S11 of −15.76 dB, NF of 2.01 dB, k of 2.64, |delta| of 0.878 and 3.88 mW at tt, with the gate settled in 190 ns at ss_cold and every headroom margin at least 70 mV at tt and ss_cold.

After this run the always-on cascode bias leg was scaled up four times and the switched legs halved, for the matching of casc at the release of fast charge. That change is outside the vector and was not rerun through the swarm. The rows of the sign-off hold the point as it now stands.
