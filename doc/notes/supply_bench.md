# Supply bench

The supply bench (benches/supply.sp, run by `python3 -m simmer.supply run`) simulates the whole IP on transistors with the sequencer as its routed netlist on the kit's cell SPICE, on stiff rails at the IP's pins, and with the chip's clock gate of benches/chip_clock.inc between the running 32 MHz clock and the IP's clk pin. Three .ac runs beside it (benches/supply_transfer.sp) give the transfers to rfout from the source and from currents drawn at vdd and returned at vss, behind the bond wires and the chip's decoupling, through which the sequencer's pin currents after ready become input-referred lines.

## The chip's clock gate

The chip gates its clock at the source with clock_request. benches/chip_clock.inc models that side of the chip on the bench's own logic supply, outside the IP, and the wake and bias benches can share it.

| Port | Direction | Description |
|---|---|---|
| clock_source | in | the running 32 MHz clock |
| clock_request | in | the IP's clock_request, through a buf_1 |
| hold_open | in | opens the gate whatever clock_request is, through an or2 with the request |
| clk | out | the gated clock into the IP's clk pin, through a buf_4 |
| bench_supply | supply | the bench's logic supply |

The gate is an sg13g2_lgcp_1, so a change of clock_request while the clock is high takes effect at the next low phase and never clips a pulse. Its latency from clock_request to the rise of the first full pulse at clk is at most one period plus the gate's and the buf_4's delay, 31.55 to 31.93 ns over the five corners (the note on the chip's clock gate latency). `signoff sim benches/supply_line.toml chip_clock_latency --corner CORNER` measures it with the gate alone: clock_request rises at 17 times 0.15 ns apart around a clock edge, then at 11 times between the two requests where the first full pulse moves to the next period, and a full pulse is one high for at least 90% of the half period.

## Schedule and windows

| Time (ns) | Event |
|---|---|
| 20 | rst_n rises |
| 70.3 to 132.8 | power-down window: reference off, the chip's gate held open, the clock running at the IP's pin |
| 140 | reference on |
| 195.3 to 257.8 | reference window: power-down with the reference on, the clock running |
| 270 | en rises, the hold is released and the chip's gate follows clock_request |
| about 423 | ready, on the fifth gated clock edge with fc_cycles of 2, and clock_request falls |
| 539.1 to 664.1 | settled window: power and the line with the chip's gate closed |
| 664.1 | the run ends, except in the run that reads the line with the clock running, where the hold is raised again |
| 695.3 to 820.3 | running window: the line with the chip's gate held open |

Each window is a whole number of periods starting a quarter period after a falling clock edge, and simmer.supply checks the schedule that they assume: the clock rises twice in each power-down window, ready and clock_request rise once and ready at least 100 ns before the settled window, and clock_request falls within half a period of ready. Only the run given by `--running-clock-corner` and `--running-clock-temp` (tt at 27 C in the sign-off) goes on to the running window, which adds 156 ns to that one run in place of a transient of its own.

## Figures

| Figure | Window | Meaning |
|---|---|---|
| idd_off_ua | power-down | supply current, reference off, clock running |
| idd_reference_on_ua, iref_port_ua, idd_reference_excess_ua | reference | supply current with the reference on, the current at the iref port, and their difference |
| power_mw | settled | supply power, reference included |
| power_clock_running_mw | settled | power with the sequencer's current while clocked in place of its current after ready |
| peak_supply_ma | reference window to settled window | greatest one-period average of the supply current |
| ready_after_en_us | | en to ready, both at vdd/2 |
| clock_edges_after_ready | ready to end | rising edges at the flip-flops' clock pins, summed over the flip-flops |
| clock_pulses_after_request | clock_request's fall to the settled window's end | rising edges at the IP's clk pin |
| inband_line_dbm, line_74_dbm to line_78_dbm | settled | lines at 74 to 78 times 32 MHz, input-referred, and the largest from 2.400 to 2.4835 GHz |
| inband_line_resolution_dbm | settled | the largest in-band line that harmonics of the pin currents as large as the simulator's current tolerance would make |
| inband_line_running_dbm | running | the largest in-band line with the chip's gate held open, in one run only |
| simulation_cpu_minutes | | CPU time of the bench's ngspice runs |

## Line and its resolution

The sequencer's currents at its vdd and vss pins are taken as phasors at each harmonic over the window's four periods, exactly on the piecewise-linear record, and pass through the .ac transfers from vdd and vss to rfout, over the gain from the source. The full transient at a 20 ps step (`make supply-line`, with the chip's gate held open) reads the line at rfout directly beside the same run's line through the transfers.

With the chip's gate closed nothing at 32 MHz reaches the IP, and the phasors hold what is left of the pin currents' numerical residue. The figure is printed as the run gives it, and inband_line_resolution_dbm says what it can resolve: each pin's current is held by ngspice to reltol times its largest value plus abstol (1e-4 and 1 pA, read from the run's own deck), and a harmonic of that size on both pins adds up to the resolution figure. A line below the resolution shows only that the true line lies below it.

| Run (tt, 27 C) | inband_line_dbm | inband_line_resolution_dbm | inband_line_running_dbm |
|---|---|---|---|
| CI run of eeb124d, extracted core | -234.1 dBm | -202.0 dBm | -108.9 dBm |

## Numerical settings

With reltol of 1e-3, or a maximum step above 0.2 ns, the gate-level sequencer stopped the bench with 'Timestep too small' at a clock edge, and a looser run read the power-down current 20% high. The bench keeps reltol 1e-4, and vntol of 1e-6 with abstol of 1e-12, which cleared the same stop at ff and 85 C without moving idd_off by 0.1%. With the routed sequencer of 242 cells, the runs at ff and 85 C in the CI run of eeb124d stopped again at 359.8 ns with a 0.2 ns maximum step. The first 380 ns of that deck, rerun by hand at ff and 85 C, stopped there once more at 0.2 ns and ran through at 0.1 ns, with abstol of 10 pA, and with trapezoidal integration, so the bench takes steps of at most 0.1 ns. The clock enters the IP through a sg13g2_buf_4, as from a clock tree, since behind a sg13g2_buf_1 the routed netlist stopped the transient at that buffer's inner node.

In the .ac transfers and in the full transient of `make supply-line`, the IP's vdd and vss each come through a bond wire of 1 nH and 0.2 Ohm (supply_board in benches/supply_board.inc). With the wires alone, the supply resonance fell inside the band and lifted the gain from the source to rfout by 11 dB, and a clocked sequencer rang the rails by 130 mV peak to peak, so the bench places 100 pF of decoupling between the IP's vdd and vss, as an estimate of the rest of the chip, and the in-band line depends on that value.

The transient itself runs on stiff rails (supply_board_stiff), and the wires reach the line through the transfers, as in a supply-noise analysis that takes a block's current signature from an ideal supply. Behind the wires, every clock edge rang the rails and the decoupling at about 500 MHz for longer than a half period, and the step control followed the ring: the first 150 ns of the run at tt and 85 C took 7520 steps and 631 s behind the wires, and 1793 steps and 115 s on stiff rails. On stiff rails the run at tt and 27 C reads the line with the clock kept running at -109.1 dBm, against -108.9 dBm behind the wires in the CI run of eeb124d, and the power-down current at tt and 85 C at 0.322 uA, against 0.32 uA there (`signoff sim signoff/simmer_wake.toml supply --corner tt`, extracted core). A 0.5 ns maximum step on stiff rails stopped the run at ff_hot with 'Timestep too small' at 406.6 ns in the chip's clock gate, so the step stays at 0.1 ns.

## CPU time

| Run | CPU minutes |
|---|---|
| tt, 27 C, with the running window | 15.8 |
| tt at 85 C | 14.2 |
| ss_cold at 85 C | 13.0 |
| ss_hot at 85 C | 13.2 |
| ff_hot at 85 C | 13.4 |
| ff_cold at 85 C | 13.1 |

The figures are the bench's simulation_cpu_minutes in the CI run of 0314e68 (build/signoff/simmer_wake/spec/supply), on stiff rails at a maximum step of 0.1 ns, each taken beside other runs. Behind the bond wires at 0.2 ns the same runs took 37 to 40 minutes in the CI run of eeb124d.
