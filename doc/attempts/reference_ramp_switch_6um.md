# Reference ramp, attempt: S1 of 6 um

S1 was widened from 2 um to three fingers of 2 um (6 um), with dummies of two fingers of 1.5 um, and fc stayed at three cycles. The bias_reference bench at ss_cold (`signoff sim signoff/simmer_wake.toml bias_reference --corner ss_cold`, extracted core) gave, with the reference ramping over 1 us from en, ready 0.816 us after en, the gate -17.6 mV and casc -55.4 mV from their settled values. The step 0.5 us late gave -11.2 mV on the gate, and the 0.3 us ramp -7.9 mV.
