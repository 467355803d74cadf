6 dB pi pad between 50 ohm ports
vsource source 0 dc 0 ac 1
rsource source in 50
rshunt1 in 0 150.476
rseries in out 37.3519
rshunt2 out 0 150.476
* the load only defines the output port, and its own noise is no part of the pad's
rload out 0 50 noisy=0

* every resistor sits at 16.85 C through the circuit temperature, since
* ngspice-45 adds tnom to an instance temp= in the thermal noise (317 K at temp=16.85)
.temp 16.85
* sparse, because KLU breaks .noise
.options sparse
.noise v(out) vsource lin 5 2.42g 2.46g
.end
