6 dB pi pad in an 85 C circuit, every resistor held at 290 K by its own temp
vsource source 0 dc 0 ac 1
* the noise bench's form: ngspice-45 adds tnom (27 C) to an instance temp in the noise
rsource source in 50 temp=-10.15
rshunt1 in 0 150.476 temp=-10.15
rseries in out 37.3519 temp=-10.15
rshunt2 out 0 150.476 temp=-10.15
rload out 0 50 noisy=0

.temp 85
.options sparse
.noise v(out) vsource lin 5 2.42g 2.46g
.end
