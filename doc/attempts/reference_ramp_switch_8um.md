# Reference ramp, attempt: S1 of 8 um

S1 is four fingers of 2 um (8 um), with dummies of two fingers of 2 um, and fc stays at three cycles. The bias_reference bench (`signoff sim signoff/simmer_wake.toml bias_reference`, extracted core) gave, with the reference ramping over 1 us from en, the gate -16.5 mV and casc -55.3 mV from their settled values at ss_cold (ready 0.816 us after en), and -34.0 and -129.1 mV at ff_hot (ready 0.628 us after en). The step 0.5 us late and the 0.3 us ramp meet their rows at both corners (-6.3 and -4.4 mV on the gate at ss_cold).
