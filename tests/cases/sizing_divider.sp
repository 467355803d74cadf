sizing test deck, a divider of known loss that prints its gain
vin in 0 dc 1
rtop in out 1k
rbottom out 0 1k
.control
op
let gain_db = 20*log10(v(out)/v(in))
print gain_db
.endc
.end
