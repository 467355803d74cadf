# Reference ramp, attempt: a 3.8 kOhm charge resistor

S1 of 6 um (three fingers of 2 um) reached the gate through 3.8 kOhm of rppd in place of 5 kOhm, and fc stayed at three cycles. The bias_reference bench at ss_cold on the schematic core gave, with the reference ramping over 1 us from en, the gate -16.4 mV and casc -55.7 mV from their settled values at ready. The step 0.5 us late gave -6.8 mV on the gate and the 0.3 us ramp -4.6 mV.
