# Cascode bias leg mismatch at release

In the bias bench's mismatch run (`signoff sim signoff/simmer_wake.toml bias --corner tt`, 20 samples), one sample's gate took 390 ns to settle within 2 mV, against a row of 250 ns. Its casc moved by 23 mV at the fall of fc.

Cause: during fc, casc is set by all five legs together and afterwards by the always-on leg alone, so any mismatch between the legs' top diodes shows as a step of casc at release. The always-on leg ran at Iref/10 through a single 0.8 um by 0.13 um diode, whose threshold mismatch is about 15 mV. The step then reached the diode node through M3's output conductance and the gate through Rb, over some 300 ns.

Fix: the always-on leg runs at Iref/2.5 (50 uA) through a diode of four 0.8 um fingers, with the resistor and the foot scaled to match, and the four legs that fc switches in are each half of it. The same run then gave gate settling times of 91 to 104 ns, and the gate settled in 163 ns at ss_cold. This change came after the swarm's recorded run, whose point it leaves as it was.
