# Wake-up at the slow corners

The wake bench was run once by hand at the four corners other than typical, outside CI, on the schematic (estimated wire loads), with fc_cycles = 8:

    signoff sim signoff/simmer_wake.toml wake --corner ss_cold,ff_cold,ss_hot,ff_hot -j 3 --out build/signoff/wake_corners

ss_cold is the run for the review's first finding, in which a slow casc lets Iref drive the gate node high. The errors are the gate and casc voltages at the instant fc falls, against their settled values in the held-high copy.

| Corner | wake_us | gate_error_mv | casc_error_mv | ready_after_us | gain_db | small-signal gain, dB |
|---|---|---|---|---|---|---|
| ss_cold | 0.127 | -0.26 | -0.09 | 0.418 | 33.51 | 33.74 |
| ss_hot | 0.102 | -0.31 | -0.26 | 0.418 | 33.69 | 33.92 |
| ff_cold | 0.096 | -0.32 | -0.12 | 0.418 | 33.37 | 33.57 |
| ff_hot | 0.293 | -0.48 | -0.57 | 0.418 | 33.62 | 33.81 |

Every corner meets the 1 us row with ready rising after the envelope's last entry into the window. A bias-only transient at ss_cold with ideal enables, run by hand earlier, showed casc within 1% of its final value 84 ns after enable and the diode node overshooting to 0.95 V before S1 pulled the gate back to 0.712 V by 230 ns, well inside the 250 ns of fc.

During fc the envelope sits about 0.4 dB low, because S1 loads the gate. At typical and ff_hot the fall of fc then disturbs the envelope by just over 1 dB for one period (1.06 dB at typical), so the wake-up time there is set by the fall of fc, 0.29 us after en. At the other corners the disturbance stays inside the window.
