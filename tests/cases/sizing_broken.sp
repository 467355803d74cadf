sizing test deck, a subcircuit that is never defined
vin in 0 dc 1
xamplifier in out missing_amplifier
rload out 0 1k
.control
op
let gain_db = 20*log10(v(out)/v(in))
print gain_db
.endc
.end
